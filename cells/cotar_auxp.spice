* Auxiliary amplifier on a PMOS cascode: NMOS level shifters, PMOS pair

.subckt cotar_auxp vdd vss src gate vref_p vb_sink vb_auxp on ready

* SWITCHED RAIL
* One short-channel NMOS returns the followers and the mirror load, so every branch here
* crosses it or the tail in power-down.
xsw rail on vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 37 uA at under 10 mV

* LEVEL SHIFTERS
* The follower current is set with the pair's, because the pair gate is the follower's load.
xcs1 shs vb_sink rail vss sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; about 10 uA, a copy of the sinks
xcs2 shr vb_sink rail vss sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matched to xcs1
xfs vdd src shs vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; weak inversion, short L for the larger shift
xfr vdd vref_p shr vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matched to xfs

* INPUT PAIR
* The pair gate on the cascode source side drives the output, so a rising source lifts the cascode gate.
xp1 gate shs tail vdd sg13_lv_pmos w=24u l=0.3u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 9 uA in weak inversion, short L for a small gate on the follower
xp2 mir shr tail vdd sg13_lv_pmos w=24u l=0.3u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to xp1
xtl tail vb_auxp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 18 uA

* MIRROR LOAD
xl2 mir mir rail vss sg13_lv_nmos w=6u l=1.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; long L sets the amplifier gain
xl1 gate mir rail vss sg13_lv_nmos w=6u l=1.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; matched to xl2

* CASCODE CLAMP
* Holds the cascode off in power-down and until the sources carry their current.
xcl gate ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cascode off

.ends cotar_auxp
