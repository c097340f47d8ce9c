#!/usr/bin/env tclsh
# Lists Vds against the saturation voltage of every stack device at both swing ends.

set root [file normalize [file join [file dirname [info script]] ..]]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set work [file join $root build headroom]
file mkdir $work

# START-UP FILE
set init [open [file join $work .spiceinit] w]
puts $init "set num_threads=1"
foreach osdi [lsort [glob [file join $models osdi *.osdi]]] {
    puts $init "osdi $osdi"
}
close $init

set devices {
    xtail pmos xin1 pmos xin2 pmos
    xsk1 nmos xsk2 nmos xsc1 nmos xsc2 nmos xcn1 nmos xcn2 nmos
    xsr1 pmos xsr2 pmos xcp1 pmos xcp2 pmos
}

proc deck {process passives temp level} {
    global root models devices
    set text "Cotar stack headroom\n"
    foreach {file section} [list cornerMOSlv.lib mos_$process cornerRES.lib res_$passives cornerCAP.lib cap_$passives] {
        append text ".lib [file join $models models $file] $section\n"
    }
    foreach cell {cotar_enable cotar_bias cotar_auxn cotar_auxp cotar_core cotar_cmfb cotar} {
        append text ".include [file join $root cells $cell.spice]\n"
    }
    append text ".include [file join $root benches stage.spice]\n"
    append text ".option method=gear reltol=1e-4 vntol=1e-7 rshunt=1e12\n.temp $temp\n.param vdd=1.08 vcmi=0.25 vcmo=0.54\n"
    append text "vdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\nven en 0 {vdd}\nvcm vcmo 0 {vcmo}\nxiref vbench iref ibias\n"
    append text "eerr outd 0 outp outn 1\nvtarget outd err dc $level\n"
    append text "ep sump 0 vol='vcmi - v(err)/2'\nen sumn 0 vol='vcmi + v(err)/2'\n"
    append text "xdut vdd 0 sump sumn outp outn vcmo iref en cotar\n"
    append text ".control\ndc vtarget 0 $level [expr {$level > 0 ? 0.00125 : -0.00125}]\n"
    append text "let last=length(v(outp))-1\nprint v(outp)\[last\] v(outn)\[last\]\n"
    foreach {name type} $devices {
        set device "@n.xdut.xcore.$name.nsg13_lv_$type"
        append text "print $device\[vds\] $device\[vdss\]\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# CORNERS
# Each process takes the passives that go with it in signoff/cotar.limits.toml.
set corners {
    ss wcs -40  ss wcs 105
    tt typ -40  tt typ 27  tt typ 105
    ff bcs -40  ff bcs 105
}

# RUNS
# Each end is a DC sweep of the differential level from zero, as in the swing bench, because
# a fresh operating point at the end does not always converge.
puts [format "%-8s %5s %6s %-6s %9s %9s %9s" corner temp end device vds_mv vdsat_mv margin_mv]
foreach {process passives temp} $corners {
    foreach level {0.55 -0.55} {
        set path [file join $work "$process$temp$level.sp"]
        set file [open $path w]
        puts $file [deck $process $passives $temp $level]
        close $file
        set log [exec sh -c "cd [list $work] && PDK=ihp-sg13g2 ngspice -b [list $path] 2>&1"]
        if {[regexp -line {^(Error|ERROR).*$} $log line]} {
            puts stderr "error: $process $temp C: $line"
            exit 1
        }
        if {![regexp -line {^v\(outp\)\[last\] = (\S+)} $log all outp]
            || ![regexp -line {^v\(outn\)\[last\] = (\S+)} $log all outn]
            || abs($outp - $outn - $level) > 1e-3} {
            puts stderr "error: the sweep did not reach $level V at $process $temp C"
            exit 1
        }
        foreach {name type} $devices {
            set pattern "@n\\.xdut\\.xcore\\.$name\\.nsg13_lv_$type\\\[(vds|vdss)\\\] = (\\S+)"
            set values {}
            foreach {all kind value} [regexp -all -inline -line $pattern $log] {
                dict set values $kind [expr {abs($value)}]
            }
            if {![dict exists $values vds] || ![dict exists $values vdss]} {
                puts stderr "error: no operating point for $name at $process $temp C"
                exit 1
            }
            set vds [dict get $values vds]
            set vdsat [dict get $values vdss]
            puts [format "%-8s %5s %6s %-6s %9.1f %9.1f %9.1f" $process $temp $level $name \
                [expr {1000 * $vds}] [expr {1000 * $vdsat}] [expr {1000 * ($vds - $vdsat)}]]
        }
    }
}
