* Enable: pin buffer, bias-line clamps, output park and wake-assist pulse

.subckt cotar_enable vdd vss en on off assist_b ready_p ready_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb outp outn vcmo

* PIN BUFFER
xi1n off en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; narrow, it leaks with off high
xi1p off en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n on off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives about 100 um of switch gates
xi2p on off vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; leaks in power-down, so no wider

* PMOS LINE CLAMPS
xcp1 vb_tail on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short device, low leakage when released
xcp2 vb_src on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcp3 vb_lsp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp4 vb_auxp on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp5 vref_p on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcp6 vb_cmfb on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS LINE CLAMPS
xcn1 vb_sink off vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcn2 vref_n off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SOURCES READY
* The sinks come up ahead of the sources, because every PMOS line is pulled down by an NMOS
* copy gated by vb_sink. Until a copy of a source finger carries more than 70% of its current,
* both cascodes are held off and the outputs stay parked. ready_b then releases the NMOS
* cascodes, and ready_p releases the PMOS cascodes and the park 20 to 40 ns later. The
* auxiliary amplifier on the PMOS cascodes slews faster, and released together it drives
* the outputs to the upper rail.
xrp detect vb_src vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one source finger, 5 uA
xrn detect vb_sink vss vss sg13_lv_nmos w=3.5u l=2u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u ; 3.5 uA at the sinks' density
xrr detect off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; low in power-down
xr1n ready_b detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr1p ready_b detect vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr2n ready ready_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the clamps and the park
xr2p ready ready_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrq ready release_rc vss rhigh w=0.5u l=28u b=0 ; 90 kohm
xcq release_rc vss cap_cmim w=10u l=10u ; 0.15 pF
xr3n release_b release_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr3p release_b release_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr4n ready_p release_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the PMOS clamps and the park
xr4p ready_p release_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT PARK
* The outputs are held at vcmo until ready_p. Left floating they leak down to about 20 mV,
* and when phase 2 then closes Cf the step pushes the stage's summing nodes below ground,
* where its off switches lose charge (33 mV of error on the first output at fast_hot).
xpn1 outp release_b vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; only holds against leakage
xpp1 outp ready_p vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn2 outn release_b vcmo vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpp2 outn ready_p vcmo vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WAKE-ASSIST PULSE
* assist_b is low for about 50 ns after on rises: on delayed by an RC, NOR with off, inverted.
xrd on late vss rhigh w=0.5u l=28u b=0 ; 150 kohm
xcd late vss cap_cmim w=18.2u l=18.2u ; 0.5 pF, 50 ns with xrd
xd1n lateb late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p lateb late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n done lateb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p done lateb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1 assist off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 assist done vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 nor off vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn4 assist done nor vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa1n assist_b assist vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa1p assist_b assist vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
cw1 on vss 20f
cw2 off vss 20f
cw3 assist vss 10f

.ends cotar_enable
