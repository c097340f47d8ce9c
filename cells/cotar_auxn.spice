* Auxiliary amplifier on an NMOS cascode: PMOS level shifters, cascoded NMOS pair, cascoded PMOS mirror

.subckt cotar_auxn vdd vss src gate vref_n vb_lsp vb_sink off ready_b

* SWITCHED RAIL
* One short-channel PMOS feeds the followers and the mirror load, so every branch here
* crosses it or the tail in power-down.
xsw rail off vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; 33 uA at under 10 mV

* LEVEL SHIFTERS
* The follower current is set with the pair's, because the pair gate is the follower's load.
xcs1 shs vb_lsp rail vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; about 9 uA, follower pole above 5x the boost crossover
xcs2 casc vb_lsp rail vdd sg13_lv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to xcs1
xfs vss src shs shs sg13_lv_pmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u ; low density and own well for a small shift, which sets the room under the cascode gate at fs, 105 C
xfr vss vref_n shr shr sg13_lv_pmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.72u pd=201.12u ; matched to xfs

* INPUT PAIR
* The pair gate on the cascode source side drives the output, so a rising source pulls the cascode gate down.
xp1 drain1 shs tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 7 uA in moderate inversion, short L for a small gate on the follower
xp2 drain2 shr tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to xp1
xtl tail vb_sink vss vss sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; 13 uA on vb_sink, so it is biased as soon as the sinks are, L=1u so it keeps that current at 85 mV and 105 C

* PAIR CASCODES
* The cascode gate sits a fixed I.R above the reference follower's output, so the pair keeps
* about 0.2 V of Vds at every corner and the cascode takes what gate has left.
xrc casc shr vss rppd w=0.5u l=27u b=0 ; 14 kohm at 9 uA, 0.13 V above shr
xk1 gate casc drain1 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; L=0.5u keeps the pole of drain1 far above the boost crossover
xk2 mirc casc drain2 vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; matched to xk1

* MIRROR LOAD
* A cascoded short-L mirror keeps its pole far above the boost crossover and gives the gain
* that a long load gave before. The resistor in the diode leg biases the cascodes.
xl2 mirs mir rail vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; moderate inversion, Vsd about 0.17 V
xl1 gates mir rail vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to xl2
xm2 mir mirc mirs vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; wide for a low Vsg, which leaves xl2 its Vsd
xm1 gate mirc gates vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; matched to xm2
xrm mir mirc vss rppd w=0.5u l=60u b=0 ; 31 kohm at 7 uA, 0.22 V across the cascode and the load

* An accumulation capacitor across xrm shorts it near the boost crossover. Without it, xrm and
* the cascode gates put the mirror's pole below 150 MHz.
xcm mirc mir mirc mirc sg13_lv_pmos w=6u l=3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 45 fF with its gate 0.22 V above its well

* COMPENSATION
xcc vss gate vss vss sg13_lv_nmos w=2.5u l=2.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; holds the NMOS boost margin above 55 degrees at tt

* CASCODE CLAMP
* Holds the cascode off in power-down and until the sources carry their current.
xcl gate ready_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the cascode off

.ends cotar_auxn
