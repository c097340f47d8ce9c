* Common-mode feedback for the Cotar core: degenerated sense pair with an integrating trim

.subckt cotar_cmfb vdd vss outp outn vcmo vcmfb on off ready_b

* SWITCHED RAIL AND FOOT
* The amplifier's PMOS devices sit on the rail and its source resistors return through the
* foot, so every power-down path crosses a short-channel switch, and the sense branches two.
xsw rail off vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 46 to 67 uA at under 20 mV
xft foot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; returns all six source resistors at a few mV

* REFERENCE GATES
xpn ref on vcmo vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long L for its lower threshold, passes 0.54 V at slow_cold
xcr ref off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; grounds the reference gates

* FAST SENSE PAIR
* The sinks' gates load vcmfb with 1.7 pF, so the vcmfb pole sits at 30 to 50 MHz, near the
* crossover. The capacitors bypass the source resistors from about 20 MHz to offset it.
xf1 mirror outp fastp vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA, 0.25 V across its resistor at typical
xf2 mirror outn fastn vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xf1
xrf1 fastp foot vss rppd w=1u l=32u b=2 ; 25 kohm, sets the low-frequency gain near 1/R
xrf2 fastn foot vss rppd w=1u l=32u b=2 ; matched to xrf1
xcf1 fastp vss cap_cmim w=14u l=14u ; 0.3 pF, zero near 20 MHz with xrf1
xcf2 fastn vss cap_cmim w=14u l=14u ; matched to xcf1

* MIRROR INTO THE DIODE
xmd mirror mirror rail vdd sg13_lv_pmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; one finger, short L keeps the gate load on mirror small
xmo sense mirror rail vdd sg13_lv_pmos w=18u l=0.2u ng=3 as=4.32p ad=4.32p ps=25.44u pd=25.44u ; three fingers feed the diode
xd sense sense vss vss sg13_lv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; three fingers of the sinks' 10u/2u at the sinks' density
rw1 sense vcmfb 5 ; the cmfb bench breaks the loop across this wire

* TRIM
* The slow amplifier below moves the trim until the output common mode equals vcmo, so the
* fast path needs no accurate bias. The trim takes what the diode does not need from xf1 and xf2.
xtr mirror hold rail vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 3 to 15 uA over the corners
xci hold rail cap_cmim w=14u l=14u ; 0.3 pF, puts the integrator zero at 3 to 8 MHz

* SLOW DIFFERENCE AMPLIFIER
xs1 slow outp slowp vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 0.75 uA, low density for 0.3 V across its resistor
xs2 slow outn slown vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xs1
xs3 hold ref refa vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xs1
xs4 hold ref refb vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xs1
xrs1 slowp foot vss rhigh w=0.5u l=25u b=4 ; 410 kohm, rhigh for area
xrs2 slown foot vss rhigh w=0.5u l=25u b=4 ; matched to xrs1
xrs3 refa foot vss rhigh w=0.5u l=25u b=4 ; matched to xrs1
xrs4 refb foot vss rhigh w=0.5u l=25u b=4 ; matched to xrs1
xsd slow slow rail vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; holds slow near hold, so xs1 to xs4 see equal Vds
xso hold slow rail vdd sg13_lv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; matched to xsd

* WAKE PRESET
* hold is tied to mirror until the sources carry their current and for about 110 ns after,
* while the cascodes come out of their clamps and the common mode recovers on the fast path.
* The trim then starts near its operating point and the integrator only removes a residual.
xrp ready_b preset_rc vss rhigh w=0.5u l=28u b=0 ; 90 kohm
xcp preset_rc vss cap_cmim w=28u l=28u ; 1.2 pF
xd1n preset_b preset_rc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p preset_b preset_rc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n preset preset_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p preset preset_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpr hold preset mirror vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L, passes 0.5 V at slow_cold

* POWER-DOWN CLAMPS
xcm mirror on rail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xmd and xmo off
xcs slow on rail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xsd and xso off
xch hold on rail vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds xtr off
xco vcmfb off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the sinks off

* WIRE LOADS
cw1 rail vss 5f
cw2 mirror vss 5f
cw3 sense vss 5f
cw4 vcmfb vss 10f
cw5 hold vss 3f
cw6 slow vss 3f
cw7 ref vss 4f
cw8 fastp vss 2f
cw9 fastn vss 2f

.ends cotar_cmfb
