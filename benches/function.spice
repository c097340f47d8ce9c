Cotar woken from power-down by the sequencer, six conversions of the gain-of-2 stage over 0.25 V differential either way

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54
.csparam half={vdd/2}

* SUPPLIES
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}
vbench vbench 0 {vdd}
vcm vcmo 0 {vcmo}
vcmi vcmi 0 {vcmi}
xiref vbench iref ibias

* CLOCK, RESET AND START
* start is held over the clock edge at 100 ns, so en rises there and the first phase 1 at 300 ns.
vclock clock 0 pulse(0 {vdd} 5n 100p 100p 2.4n 5n)
vreset reset 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
vstart start 0 pwl(0 0 97n 0 97.1n {vdd} 102n {vdd} 102.1n 0)

* SEQUENCER
* d_cosim puts the first node of each vector on the most significant bit of the wrapper's
* port. The bridges and the sequencer get 1 ps and 100 ps delays in place of XSPICE's 1 ns.
ainputs [clock reset start] [clock_d reset_d start_d] logic_in
asequencer [clock_d reset_d start_d] [en_d sample_top_d sample_bottom_d amplify_d] sequencer
aoutputs [en_d sample_top_d sample_bottom_d amplify_d] [en_seq sample_top sample_bottom amplify] logic_out
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cotar_seq.vvp"] delay=100p
* The registers are unknown until the first clock edge in reset, and the operating point
* must be the power-down one, so an unknown output is driven low.
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p

* ENABLE
xen1 en_seq en_bar vsw 0 stage_inverter_small
xen2 en_bar en vsw 0 stage_inverter_small

* INPUT
* A new differential level is applied in the gap before each phase 1.
vinp inp 0 pwl(0 {vcmi-0.125}
+ 695n {vcmi-0.125} 695.2n {vcmi-0.075}
+ 1095n {vcmi-0.075} 1095.2n {vcmi-0.025}
+ 1495n {vcmi-0.025} 1495.2n {vcmi+0.025}
+ 1895n {vcmi+0.025} 1895.2n {vcmi+0.075}
+ 2295n {vcmi+0.075} 2295.2n {vcmi+0.125})
vinn inn 0 pwl(0 {vcmi+0.125}
+ 695n {vcmi+0.125} 695.2n {vcmi+0.075}
+ 1095n {vcmi+0.075} 1095.2n {vcmi+0.025}
+ 1495n {vcmi+0.025} 1495.2n {vcmi-0.025}
+ 1895n {vcmi-0.025} 1895.2n {vcmi-0.075}
+ 2295n {vcmi-0.075} 2295.2n {vcmi-0.125})

xstage vsw 0 inp inn sump sumn outp outn vcmi vcmo sample_top sample_bottom amplify stage_sequenced
xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.save v(outp) v(outn) v(inp) v(inn) v(sample_top) v(amplify)

.control
tran 50p 2.75u 0 50p
let outd = v(outp)-v(outn)
let ind = v(inp)-v(inn)

* PHASE ENDS
* Phase 1 ends as sample_top falls and phase 2 as amplify falls. Both are read 1 ns before
* the bench line crosses half the supply, because the stage's buffers start to switch earlier.
let ends = vector(12)
let errors = vector(6)
let conversion = 0
while conversion < 6
  let occurrence = conversion + 1
  meas tran top_open when v(sample_top)=$&half fall=$&occurrence
  meas tran amplify_end when v(amplify)=$&half fall=$&occurrence
  let sample_end = top_open - 1e-9
  let hold_end = amplify_end - 1e-9
  meas tran input find ind at=$&sample_end
  meas tran output find outd at=$&hold_end
  let ends[2*conversion] = sample_end
  let ends[2*conversion+1] = hold_end
  let errors[conversion] = 100*abs(output-2*input)
  let conversion = conversion + 1
end
let error_pct = vecmax(errors)
print error_pct

* PHASE-EDGE EXCURSIONS
* Between two phase ends, outd should stay between the values settled at either end.
* The wake before the first phase 1 and the power-down after the last phase 2 are left out.
let excursions = vector(11)
let edge = 0
while edge < 11
  let first = ends[edge]
  let last = ends[edge+1]
  meas tran before find outd at=$&first
  meas tran after find outd at=$&last
  let low = (before+after-abs(before-after))/2
  let high = (before+after+abs(before-after))/2
  let window = (time ge first) * (time le last)
  let above = vecmax(window*(outd-high))
  let below = vecmax(window*(low-outd))
  let excursions[edge] = (above+below+abs(above-below))/2
  let edge = edge + 1
end
let excursion_v = vecmax(excursions)
print excursion_v

set wr_singlescale
set wr_vecnames
wrdata function.txt outd
.endc
.end
