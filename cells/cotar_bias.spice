* Wide-swing cascode bias generator with sink and source replicas

.subckt cotar_bias vdd vss iref on off assist_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb

* REFERENCE CUT-OFF
xcut iref on vbnc vss sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; long L for its low threshold, only 0.55 V of Vgs at slow_cold

* NMOS MASTER
* Self-biased wide-swing cascode. The resistor drop and the cascode's low density set the
* replica drain (vref_n) near one saturation voltage above vss, rising with temperature, and
* the sink replica sits at the sinks' own Vds.
xrn vbnc vb_sink vss rppd w=0.5u l=17u b=0 ; 9 kohm, vref_n 0.17 V at typical, the swing ends set the upper bound at 105 C
xn0c vb_sink vbnc vref_n vss sg13_lv_nmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u ; 8 fingers at an eighth of xn0's density add n.kT/q.ln8 to vref_n
xn0 vref_n vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one sink finger at 10 uA

* WAKE ASSIST
* Every other line follows vb_sink, which iref alone charges slowly through the copy banks'
* gate load. The pulse adds current into the master for about 50 ns. Any overshoot is hidden,
* because the cascodes are held off until the sources carry their current.
xas vb_sink assist_b vdd vdd sg13_lv_pmos w=0.7u l=1u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u ; a wider device overshoots and a narrower one delays ready

* PMOS MASTER
* The source, tail and CMFB lines each draw several single-finger copies of xn0 into master
* fingers at the core's own finger width, L and density. The common-mode error follows each
* line's ratio error against the core devices it sets, which falls with the square root of
* the bank's current.
xm1_1 m1 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 40 uA in four copies of the master
xm1_2 m1 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1_3 m1 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm1_4 m1 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs1 n1 on m1 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; power-down switch, since the copies below it leak at fast_hot
xm1c vbpc vbnc n1 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; cascode for the copies
xrp_1 vb_src vbpc vss rppd w=0.5u l=32u b=0 ; 16.7 kohm each, mirror image of xrn at 10 uA per resistor
xrp_2 vb_src vbpc vss rppd w=0.5u l=32u b=0
xrp_3 vb_src vbpc vss rppd w=0.5u l=32u b=0
xrp_4 vb_src vbpc vss rppd w=0.5u l=32u b=0
xp0c vb_src vbpc vref_p vdd sg13_lv_pmos w=160u l=0.2u ng=16 as=33.4p ad=30.4p ps=186.68u pd=166.08u ; low density, the same PTAT share as xn0c
xp0_1 vref_p vb_src vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u ; two source fingers at 5 uA each
xp0_2 vref_p vb_src vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xp0_3 vref_p vb_src vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xp0_4 vref_p vb_src vdd vdd sg13_lv_pmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* TAIL LINE
xm2_1 m2 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 40 uA, a quarter of the tail
xm2_2 m2 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2_3 m2 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2_4 m2 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs2 n2 on m2 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; power-down switch
xm2c vb_tail vbnc n2 vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; cascode
xdt_1 vb_tail vb_tail vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; one tail finger
xdt_2 vb_tail vb_tail vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdt_3 vb_tail vb_tail vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xdt_4 vb_tail vb_tail vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* AUXILIARY PMOS LINES
xm3 m3 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 10 uA for the auxp tails
xs3 n3 on m3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; power-down switch
xm3c vb_auxp vbnc n3 vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; cascode
xda vb_auxp vb_auxp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; equal to one auxp tail
xm4 m4 vb_sink vss vss sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; about 6 uA, enough to settle with the other lines
xs4 n4 on m4 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; power-down switch
xm4c vb_lsp vbnc n4 vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; cascode
xdl vb_lsp vb_lsp vdd vdd sg13_lv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; equal to one shifter source

* CMFB LINE
xm5_1 m5 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; 30 uA
xm5_2 m5 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm5_3 m5 vb_sink vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xs5 n5 on m5 vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; power-down switch
xm5c vb_cmfb vbnc n5 vss sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u ; cascode
xdc_1 vb_cmfb vb_cmfb vdd vdd sg13_lv_pmos w=50u l=0.3u ng=5 as=11p ad=11p ps=62.2u pd=62.2u ; the standing copies in cotar_cmfb scale from these
xdc_2 vb_cmfb vb_cmfb vdd vdd sg13_lv_pmos w=50u l=0.3u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xdc_3 vb_cmfb vb_cmfb vdd vdd sg13_lv_pmos w=50u l=0.3u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* WIRE LOADS
cw1 vb_sink vss 30f
cw2 vb_src vss 30f
cw3 vb_tail vss 20f
cw4 vbnc vss 10f
cw5 vbpc vss 10f
cw6 vref_n vss 15f
cw7 vref_p vss 15f
cw8 vb_cmfb vss 10f

.ends cotar_bias
