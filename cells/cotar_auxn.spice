* Auxiliary amplifier on an NMOS cascode: PMOS level shifters, NMOS pair

.subckt cotar_auxn vdd vss src gate vref_n vb_lsp vb_sink off ready_b

* SWITCHED RAIL
* One short-channel PMOS feeds the followers and the mirror load, so every branch here
* crosses it or the tail in power-down.
xsw rail off vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 30 uA at under 10 mV

* LEVEL SHIFTERS
xcs1 shs vb_lsp rail vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; about 5 uA, sets the follower pole
xcs2 casc vb_lsp rail vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to xcs1
xfs vss src shs shs sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; weak inversion, own well, so the shift leaves the pair 0.3 V of Vds
xfr vss vref_n shr shr sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matched to xfs

* INPUT PAIR
* The pair gate on the cascode source side drives the output, so a rising source pulls the cascode gate down.
xp1 drain1 shs tail vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 5 uA, L=2u for gm/gds, small gate for the follower pole
xp2 drain2 shr tail vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; matched to xp1
xtl tail vb_sink vss vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 uA, a copy of the sinks, so it is biased as soon as they are

* PAIR CASCODES
* The cascode gate sits a fixed I.R above the reference follower's output, so the pair keeps
* about 0.2 V of Vds at every corner and the cascode takes what gate has left.
xrc casc shr vss rppd w=0.5u l=54u b=0 ; 28 kohm at 5 uA, 0.14 V above shr
xk1 gate casc drain1 vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; weak inversion, L=1u for gm/gds
xk2 mir casc drain2 vss sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; matched to xk1

* MIRROR LOAD
* The long load lowers the mirror pole. Its doublet costs about 6 ns of settling at slow_hot,
* for 2.4 dB of core gain there.
xl2 mir mir rail vdd sg13_lv_pmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; L=6u, its output resistance sets the amplifier gain
xl1 gate mir rail vdd sg13_lv_pmos w=12u l=6u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to xl2

* COMPENSATION
xcc vss gate vss vss sg13_lv_nmos w=1.5u l=1.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; holds the boost crossover near 25 MHz at slow_hot, above the mirror doublet

* CASCODE CLAMP
* Holds the cascode off in power-down and until the sources carry their current.
xcl gate ready_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cascode off

.ends cotar_auxn
