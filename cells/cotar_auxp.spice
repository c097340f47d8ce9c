* Auxiliary amplifier on a PMOS cascode: NMOS level shifters, PMOS pair

.subckt cotar_auxp vdd vss src gate vref_p vb_sink vb_auxp on ready

* SWITCHED RAIL
* One short-channel NMOS returns the followers and the mirror load, so every branch here
* crosses it or the tail in power-down.
xsw rail on vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; 47 uA at under 10 mV

* LEVEL SHIFTERS
* The follower current is set with the pair's, because the pair gate is the follower's load.
xcs1 shs vb_sink rail vss sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; about 10 uA, a copy of the sinks
xcs2 shr vb_sink rail vss sg13_lv_nmos w=12u l=2u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; matched to xcs1
xfs vdd src shs vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; weak inversion, short L for the larger shift
xfr vdd vref_p shr vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; matched to xfs

* INPUT PAIR
* The pair gate on the cascode source side drives the output, so a rising source lifts the cascode gate.
xp1 gate shs tail vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u ; 13 uA in weak inversion, short L for a small gate on the follower
xp2 mir shr tail vdd sg13_lv_pmos w=36u l=0.3u ng=3 as=8.64p ad=8.64p ps=49.44u pd=49.44u ; matched to xp1
xtl tail vb_auxp vdd vdd sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u ; 27 uA, for the gm that the wide cascode's gate needs

* MIRROR LOAD
xl2 mir mir rail vss sg13_lv_nmos w=9u l=1.5u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; long L sets the amplifier gain
xl1 gate mir rail vss sg13_lv_nmos w=9u l=1.5u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u ; matched to xl2

* CASCODE CLAMP
* Holds the cascode off in power-down and until the sources carry their current.
xcl gate ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cascode off

.ends cotar_auxp
