Stage switch on-resistance and time constants at slow_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp -40
.param vdd=1.08
.param vcmi=0.25 vcmo=0.54
.include stage.spice

* CAPACITANCES
* One Cs or Cf unit and one load, from the MIM area and perimeter terms.
.param unit={cap_carea*18.2*18.2 + 40e-18*4*18.2}
.param load={cap_carea*25.75*25.75 + 40e-18*4*25.75}
.csparam unit={unit}
.csparam load={load}

* SUPPLIES
vsw vsw 0 {vdd}
von on 0 {vdd}
voff off 0 0

* SWITCHES
* Each switch is held on with 1 mV across it at the voltage it passes.
vinput input 0 0.5
vinput_drop input_drop input 1m
xinput input input_drop on off vsw 0 stage_switch_input

vsum sum 0 {vcmi}
vsum_drop sum_drop sum 1m
xsum sum sum_drop on 0 stage_switch_sum

vreset reset 0 {vcmo}
vreset_drop reset_drop reset 1m
xreset reset reset_drop on off vsw 0 stage_switch_reset

vfeedback feedback 0 {vcmo}
vfeedback_drop feedback_drop feedback 1m
xfeedback feedback feedback_drop on off vsw 0 stage_switch_feedback

vshort short 0 {vcmo}
vshort_drop short_drop short 1m
xshort short short_drop on off vsw 0 stage_switch_short

vbottom bottom 0 {vcmi}
vbottom_drop bottom_drop bottom 1m
xbottom bottom bottom_drop on 0 stage_switch_bottom

.control
set num_threads=1

* FIXED VOLTAGES
op
let ron_sum = 1m/abs(vsum_drop#branch)
let ron_reset = 1m/abs(vreset_drop#branch)
let ron_bottom = 1m/abs(vbottom_drop#branch)
set ron_sum = $&ron_sum ron_reset = $&ron_reset ron_bottom = $&ron_bottom

* SIGNAL RANGES
dc vinput 0.1 0.5 0.01
let ron_input = vecmax(1m/abs(vinput_drop#branch))
set ron_input = $&ron_input
dc vfeedback 0.3 0.8 0.01
let ron_feedback = vecmax(1m/abs(vfeedback_drop#branch))
set ron_feedback = $&ron_feedback
dc vshort 0.3 0.8 0.01
let ron_short = vecmax(1m/abs(vshort_drop#branch))
set ron_short = $&ron_short

* TIME CONSTANTS
* The sum switch charges Cs and Cf, the short sees the two loads in series and the
* bottom switch the two Cs in series.
let tau_input = $ron_input*2*unit/1n
let tau_sum = $ron_sum*3*unit/1n
let tau_reset = $ron_reset*unit/1n
let tau_feedback = $ron_feedback*unit/1n
let tau_short = $ron_short*load/2/1n
let tau_bottom = $ron_bottom*unit/1n

* RESULTS
echo ron_input_ohm = $ron_input
echo ron_sum_ohm = $ron_sum
echo ron_reset_ohm = $ron_reset
echo ron_feedback_ohm = $ron_feedback
echo ron_short_ohm = $ron_short
echo ron_bottom_ohm = $ron_bottom
echo tau_input_ns = $&tau_input
echo tau_sum_ns = $&tau_sum
echo tau_reset_ns = $&tau_reset
echo tau_feedback_ns = $&tau_feedback
echo tau_short_ns = $&tau_short
echo tau_bottom_ns = $&tau_bottom
.endc
.end
