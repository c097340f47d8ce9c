# Run by scripts/flow.tcl in sta, once for each corner, with the corner's files in the environment.

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design cotar_seq
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

# ANNOTATION
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if {![regexp {Found 0 unannotated drivers} $annotation]} {
  puts "error: nets without parasitics at $::env(STA_CORNER)"
  exit 1
}

# SLACK
puts "setup_slack = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# PHASE OUTPUTS
# Each phase edge leaves a register on a clock edge, so the non-overlap at the switches is
# the gap in cycles less the spread of the output arrivals.
proc arrival {port edge side} {
  set vertex [lindex [[sta::get_port_pin [get_ports $port]] vertices] 0]
  return [sta::time_sta_ui [[sta::vertex_worst_arrival_path_rf $vertex $edge $side] arrival]]
}

set gap [expr {3 * [get_property [get_clocks clk] period]}]
set before [expr {$gap + [arrival amplify rise min] - max([arrival sample_bottom fall max], [arrival sample_top fall max])}]
set after [expr {$gap + min([arrival sample_bottom rise min], [arrival sample_top rise min]) - [arrival amplify fall max]}]
puts "nonoverlap = [format %.3f [expr {min($before, $after)}]]"

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -to [get_ports {sample_top sample_bottom amplify}] -path_delay min_max -digits 3
