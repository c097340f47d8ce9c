#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build flow]
set design cotar_seq
set platform ihp-sg13g2

proc fail {message} {
  puts "error: $message"
  exit 1
}

proc tail {path lines} {
  if {![file exists $path]} { return "" }
  set file [open $path]
  set text [split [string trimright [read $file]] \n]
  close $file
  return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

proc read_text {path} {
  if {![file exists $path]} { fail "no [file tail $path] in [file dirname $path]" }
  set file [open $path]
  set text [read $file]
  close $file
  return $text
}

# SETTINGS
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} { fail "FLOW_HOME does not name the flow" }
set platform_dir [file join $env(FLOW_HOME) platforms $platform]

# Yosys's abc hangs where TMPDIR is long.
set env(TMPDIR) /tmp
set env(NUM_CORES) [expr {min(2, [exec nproc])}]

file delete -force $build
file mkdir $build

# FLOW
# The flow stops at finish. Its make lvs fails as installed, so LVS is left out.
set started [clock seconds]
set log [file join $build flow.log]
set config [file join $root flow config.mk]
if {[catch {exec make -C $build -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config finish >& $log}]} {
  puts [tail $log 30]
  fail "the flow stopped, see build/flow/flow.log"
}
puts "Flow finished in [expr {[clock seconds] - $started}] s."

set results [file join $build results $platform $design base]
set logs [file join $build logs $platform $design base]

# ROUTING
# Antenna violations found after routing count as well.
set route [read_text [file join $logs 5_2_route.json]]
set violations 0
foreach metric {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
  if {![regexp "\"$metric\": (\[0-9\]+)" $route -> count]} { fail "no $metric in 5_2_route.json" }
  incr violations $count
}

# TIMING
# The kit's OpenRCX rules are nominal only. As signoff's own timing check does, the slow corner
# takes 12% more capacitance and the fast one 12% less, the spread of the kit's other rule sets.
set spef [read_text [file join $results 6_final.spef]]
if {![string match "*\n*C_UNIT 1 PF*" $spef]} { fail "6_final.spef does not give capacitance in pF" }

set corners {
  slow sg13g2_stdcell_slow_1p08V_125C.lib 1.12
  fast sg13g2_stdcell_fast_1p32V_m40C.lib 0.88
}
foreach {corner liberty scale} $corners {
  set scaled [file join $build $corner.spef]
  set file [open $scaled w]
  puts -nonewline $file [string map [list "*C_UNIT 1 PF" "*C_UNIT $scale PF"] $spef]
  close $file

  set env(STA_CORNER) $corner
  set env(STA_LIBERTY) [file join $platform_dir lib $liberty]
  set env(STA_NETLIST) [file join $results 6_final.v]
  set env(STA_SDC) [file join $root flow cotar_seq.sdc]
  set env(STA_SPEF) $scaled
  set report [file join $build sta_$corner.log]
  if {[catch {exec sta -no_init -exit [file join $root flow sta.tcl] >& $report}]} {
    puts [tail $report 10]
    fail "sta stopped at the $corner corner, see build/flow/sta_$corner.log"
  }

  set text [read_text $report]
  foreach name {setup_slack hold_slack nonoverlap} {
    if {![regexp -line "^$name = (-?\[0-9.\]+)\$" $text -> value]} { fail "no $name in sta_$corner.log" }
    set figure($name,$corner) $value
  }
}

# FIGURES
foreach corner {slow fast} {
  puts "setup_slack_${corner}_ns = $figure(setup_slack,$corner)"
  puts "hold_slack_${corner}_ns = $figure(hold_slack,$corner)"
}
puts "route_violations = $violations"
puts "nonoverlap_slow_ns = $figure(nonoverlap,slow)"
puts "nonoverlap_fast_ns = $figure(nonoverlap,fast)"
