* SWITCHES
* Ron figures are at slow_cold, worst over the voltage each switch passes.

.subckt stage_switch_input plate source on off vsw vsb
xn plate on source vsb sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2.6 kohm at 0.5 V, 2.9 ns on Cs
xp plate off source vsw sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; carries large steps above about 0.6 V
.ends stage_switch_input

* The sum switch keeps a short L. At 0.25 V it matches the Ron of a long device and leaks
* a quarter as much at fast_hot.
.subckt stage_switch_sum sum ref on vsb
xn sum on ref vsb sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.0 kohm at vcmi, 1.7 ns on Cs and Cf
.ends stage_switch_sum

.subckt stage_switch_reset plate ref on off vsw vsb
xn plate on ref vsb sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3.2 kohm with xp at vcmo, 1.8 ns on Cf
xp plate off ref vsw sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xn, the PMOS is weak at -40 C
.ends stage_switch_reset

* Ron and Cf put a pole inside the phase 2 loop, so this gate is twice the size of the others.
.subckt stage_switch_feedback plate out on off vsw vsb
xn plate on out vsb sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 1.9 kohm with xp over 0.3 to 0.8 V, 1.1 ns on Cf
xp plate off out vsw sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u ; three times xn to fill the dip near 0.65 V
.ends stage_switch_feedback

.subckt stage_switch_short outp outn on off vsw vsb
xn outp on outn vsb sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 3.9 kohm with xp over 0.3 to 0.8 V, 2.1 ns on the loads
xp outp off outn vsw sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; three times xn, as in the feedback gate
.ends stage_switch_short

.subckt stage_switch_bottom platep platen on vsb
xn platep on platen vsb sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1.0 kohm at vcmi, 0.6 ns on the two Cs in series
.ends stage_switch_bottom

* CLOCK BUFFERS

.subckt stage_inverter_small in out vsw vsb
xn out in vsb vsb sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the sum gates or the next inverter
xp out in vsw vsw sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice xn
.ends stage_inverter_small

.subckt stage_inverter_large in out vsw vsb
xn out in vsb vsb sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 to 150 ps edges on the gate lines
xp out in vsw vsw sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; twice xn
.ends stage_inverter_large

.subckt stage_nor a b out vsw vsb
xna out a vsb vsb sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb out b vsb vsb sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa stack a vsw vsw sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; twice the inverter's, for the stack
xpb out b stack vsw sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends stage_nor

* GAIN-OF-2 STAGE

.subckt stage vsw vsb inp inn sump sumn outp outn vcmi vcmo phi1 phi2

* CLOCKS
* The sum switches open on sample_early, and the other phase 1 gates start to move
* 65 to 150 ps after it has fallen, so only the sum switches' own charge, which is
* common mode, is left on the summing nodes.
xb1 phi1 phi1_bar vsw vsb stage_inverter_small
xb2 phi1_bar sample_early vsw vsb stage_inverter_small
xb3 sample_early sample_mid vsw vsb stage_inverter_small
xb4 sample_mid sample_late vsw vsb stage_inverter_small
xb5 sample_late sample_bar vsw vsb stage_inverter_large
xb6 sample_bar sample vsw vsb stage_inverter_large
xb7 phi2 amplify_bar vsw vsb stage_inverter_large
xb8 amplify_bar amplify vsw vsb stage_inverter_large

xswitches vsw vsb inp inn sump sumn outp outn vcmi vcmo sample_early sample sample_bar
+ amplify amplify_bar amplify amplify_bar stage_switches

.ends stage

* The same stage on the sequencer's phases, which open the top plates one clock ahead
* of the bottom plates.
.subckt stage_sequenced vsw vsb inp inn sump sumn outp outn vcmi vcmo sample_top sample_bottom amplify

* CLOCKS
* Cf stays across the amplifier outside phase 1, so the loop is never open in the gaps.
* The two NORs make the feedback and the phase 1 lines break before make, so Cf never
* ties the output to vcmo.
xb1 sample_top top_bar vsw vsb stage_inverter_small
xb2 top_bar sample_early vsw vsb stage_inverter_small
xb3 sample_bottom bottom_bar vsw vsb stage_inverter_small
xb4 bottom_bar feedback sample_go vsw vsb stage_nor
xb5 sample_go sample_1 vsw vsb stage_inverter_small
xb6 sample_1 sample_2 vsw vsb stage_inverter_small
xb7 sample_2 sample_bar vsw vsb stage_inverter_large
xb8 sample_bar sample vsw vsb stage_inverter_large
xb9 sample_bottom sample hold vsw vsb stage_nor
xb10 hold hold_1 vsw vsb stage_inverter_small
xb11 hold_1 hold_2 vsw vsb stage_inverter_small
xb12 hold_2 feedback_bar vsw vsb stage_inverter_large
xb13 feedback_bar feedback vsw vsb stage_inverter_large
xb14 amplify amplify_bar vsw vsb stage_inverter_large
xb15 amplify_bar amplify_on vsw vsb stage_inverter_large

xswitches vsw vsb inp inn sump sumn outp outn vcmi vcmo sample_early sample sample_bar
+ amplify_on amplify_bar feedback feedback_bar stage_switches

.ends stage_sequenced

* SWITCHES AND CAPACITORS

.subckt stage_switches vsw vsb inp inn sump sumn outp outn vcmi vcmo sample_early sample sample_bar
+ amplify amplify_bar feedback feedback_bar

* INPUT
rp inp drive_p 100
rn inn drive_n 100
xinp bottom_p drive_p sample sample_bar vsw vsb stage_switch_input
xinn bottom_n drive_n sample sample_bar vsw vsb stage_switch_input
xbottom bottom_p bottom_n amplify vsb stage_switch_bottom

* CAPACITORS
* Side p samples inp onto sumn and closes Cf from outp, because the core input that
* inverts outp is inn. The gain from inp-inn to outp-outn is then +2.
xcsp1 sumn bottom_p cap_cmim w=18.2u l=18.2u
xcsp2 sumn bottom_p cap_cmim w=18.2u l=18.2u
xcfp sumn plate_p cap_cmim w=18.2u l=18.2u
xcsn1 sump bottom_n cap_cmim w=18.2u l=18.2u
xcsn2 sump bottom_n cap_cmim w=18.2u l=18.2u
xcfn sump plate_n cap_cmim w=18.2u l=18.2u

* SUMMING NODES
xsump sump vcmi sample_early vsb stage_switch_sum
xsumn sumn vcmi sample_early vsb stage_switch_sum

* FEEDBACK
xresetp plate_p vcmo sample sample_bar vsw vsb stage_switch_reset
xresetn plate_n vcmo sample sample_bar vsw vsb stage_switch_reset
xfeedbackp plate_p outp feedback feedback_bar vsw vsb stage_switch_feedback
xfeedbackn plate_n outn feedback feedback_bar vsw vsb stage_switch_feedback

* OUTPUT
xshort outp outn sample sample_bar vsw vsb stage_switch_short
xloadp outp 0 cap_cmim w=25.75u l=25.75u
xloadn outn 0 cap_cmim w=25.75u l=25.75u

.ends stage_switches

* BENCH REFERENCE

.subckt ibias vbench out
iset gate 0 10u
xd gate gate vbench vbench sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; L=4u holds the copy within 1% for out at 0.2 to 0.7 V
xo out gate vbench vbench sg13_lv_pmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matched to xd
.ends ibias
