* Auxiliary amplifier on a PMOS cascode: NMOS level shifters, PMOS pair

.subckt cotar_auxp vdd vss src gate vref_p vb_sink vb_auxp on ready

* SWITCHED RAIL
* One short-channel NMOS returns the followers and the mirror load, so every branch here
* crosses it or the tail in power-down.
xsw rail on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 30 uA at under 10 mV

* LEVEL SHIFTERS
xcs1 shs vb_sink rail vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 2 to 3 uA, a copy of the sinks
xcs2 shr vb_sink rail vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to xcs1
xfs vdd src shs vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, short L for the larger shift
xfr vdd vref_p shr vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xfs

* INPUT PAIR
* The pair gate on the cascode source side drives the output, so a rising source lifts the cascode gate.
xp1 gate shs tail vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 5 uA in weak inversion
xp2 mir shr tail vdd sg13_lv_pmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to xp1
xtl tail vb_auxp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 10 uA

* MIRROR LOAD
xl2 mir mir rail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long L sets the amplifier gain
xl1 gate mir rail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xl2

* CASCODE CLAMP
* Holds the cascode off in power-down and until the sources carry their current.
xcl gate ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cascode off

.ends cotar_auxp
