* Common-mode feedback for the Cotar core: differential-difference pair into the vcmfb diode

.subckt cotar_cmfb vdd vss outp outn vcmo vcmfb vb_cmfb on off

* SWITCHED RAIL AND FOOT
* Every PMOS of the pair's loads and mirrors sits on the rail and the source resistors return
* through the foot, so each power-down path crosses a short-channel switch and a clamped device.
xsw rail off vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 50 to 105 uA at under 20 mV
xft foot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; returns the four source resistors

* REFERENCE GATES
xpn ref on vcmo vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for its lower threshold, passes 0.54 V at slow_cold
xcr ref off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds the reference gates

* DIFFERENCE PAIR
* No shared tail, so a device that the swing turns off only halves the gain. I.R is 0.3 V at
* slow_cold, which needs weak inversion in wide 40 um fingers (narrower fingers raise Vth).
xd1 outsum outp s1 vss sg13_lv_nmos w=80u l=0.7u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u ; 2 to 4 uA
xd2 outsum outn s2 vss sg13_lv_nmos w=80u l=0.7u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u ; matched to xd1
xd3 refsum ref s3 vss sg13_lv_nmos w=80u l=0.7u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u ; matched to xd1
xd4 refsum ref s4 vss sg13_lv_nmos w=80u l=0.7u ng=2 as=27.2p ad=15.2p ps=161.36u pd=80.76u ; matched to xd1
xr1 s1 foot vss rppd w=0.5u l=41u b=7 ; 170 kohm, I.R just above 0.3 V at slow_cold
xr2 s2 foot vss rppd w=0.5u l=41u b=7 ; matched to xr1
xr3 s3 foot vss rppd w=0.5u l=41u b=7 ; matched to xr1
xr4 s4 foot vss rppd w=0.5u l=41u b=7 ; matched to xr1

* SOURCE BYPASS
* The zero near 12 MHz cancels the vcmfb diode pole, which the sinks' 1.7 pF put at 30 to 50 MHz.
xc1 s1 vss cap_cmim w=7.4u l=7.4u ; 80 fF
xc2 s2 vss cap_cmim w=7.4u l=7.4u ; matched to xc1
xc3 s3 vss cap_cmim w=7.4u l=7.4u ; matched to xc1
xc4 s4 vss cap_cmim w=7.4u l=7.4u ; matched to xc1

* HALF LOADS
* Both diodes run in weak inversion to leave the pair device on the high output 80 to 100 mV
* of Vds at the slow corners. Short L keeps the half-load pole above 60 MHz.
xlo outsum outsum rail vdd sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; output half
xlr refsum refsum rail vdd sg13_lv_pmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; reference half, matched to xlo

* MIRRORS
* Each half is copied eight times. The output half feeds the diode node, and the reference half
* is copied twice in PMOS and four times in NMOS, taken from it through the flip diode.
xmo sense outsum rail vdd sg13_lv_pmos w=128u l=0.2u ng=16 as=26.72p ad=24.32p ps=150.68u pd=134.08u ; 8 x xlo
xmr flip refsum rail vdd sg13_lv_pmos w=32u l=0.2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 2 x xlr
xnf flip flip vss vss sg13_lv_nmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; near the diode's density, so flip sits near vcmfb
xnm sense flip vss vss sg13_lv_nmos w=48u l=2u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u ; 4 x xnf

* VCMFB DIODE
xdd sense sense vss vss sg13_lv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; three fingers of the sinks' 10u/2u
xrw sense vcmfb vss rsil w=0.5u l=0.5u b=0 ; the cmfb bench breaks the loop across this link

* STANDING CURRENT
* The core's need falls about 9% from slow_cold to slow_hot against any one copy of vb_cmfb.
* A 1 um copy rises against the 0.3 um line diode at -40 C, so the two copies in parallel
* follow the need over temperature.
xsa stand vb_cmfb vdd vdd sg13_lv_pmos w=80u l=0.3u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; 14 to 17 uA
xsb stand vb_cmfb vdd vdd sg13_lv_pmos w=90u l=1u ng=9 as=18.6p ad=18.6p ps=103.72u pd=103.72u ; 8 to 11 uA
xss sense off stand vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; narrow, it leaks with stand at vdd in power-down

* POWER-DOWN CLAMPS
xcm outsum on rail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xlo and xmo off
xcq refsum on rail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xlr and xmr off
xco vcmfb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the sinks off

* WIRE LOADS
cw1 rail vss 8f
cw2 outsum vss 5f
cw3 refsum vss 5f
cw4 vcmfb vss 10f
cw5 sense vss 5f
cw6 ref vss 4f
cw7 flip vss 3f
cw8 stand vss 3f

.ends cotar_cmfb
