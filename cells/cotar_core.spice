* Gain-boosted folded-cascode core with PMOS input pair

.subckt cotar_core vdd vss inp inn outp outn vcmfb vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp on off ready ready_b

* INPUT PAIR
xtail tail vb_tail vdd vdd sg13_lv_pmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; 160 uA with 0.2 V at slow_cold
xin1 foldn inp tail vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; weak inversion for gm 1.9 mS at 80 uA, 48 um2
xin2 foldp inn tail vdd sg13_lv_pmos w=160u l=0.3u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; matched to xin1

* NMOS SINKS
* Each side sinks 180 uA, more than the whole tail, so no cascode cuts off on a full step.
xsk1 foldn vb_sink vss vss sg13_lv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; fixed 120 uA, L=2u for output resistance at 0.16 V
xsk2 foldp vb_sink vss vss sg13_lv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u ; matched to xsk1
xsc1 foldn vcmfb vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; common-mode share, 60 uA at the fixed part's density
xsc2 foldp vcmfb vss vss sg13_lv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u ; matched to xsc1

* NMOS REGULATED CASCODES
xcn1 outn gaten foldn vss sg13_lv_nmos w=44u l=0.5u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u ; 100 uA at low density, so it keeps gm/gds with 60 mV of Vds at the swing end
xcn2 outp gatep foldp vss sg13_lv_nmos w=44u l=0.5u ng=4 as=11.66p ad=8.36p ps=68.12u pd=45.52u ; matched to xcn1
xan1 vdd vss foldn driven vref_n vb_lsp vb_sink off ready_b cotar_auxn
xan2 vdd vss foldp drivep vref_n vb_lsp vb_sink off ready_b cotar_auxn

* PMOS SOURCES
xsr1 srcn vb_src vdd vdd sg13_lv_pmos w=200u l=0.3u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; 100 uA in weak inversion, 60 um2
xsr2 srcp vb_src vdd vdd sg13_lv_pmos w=200u l=0.3u ng=20 as=41p ad=38p ps=228.2u pd=207.6u ; matched to xsr1

* PMOS REGULATED CASCODES
xcp1 outn hgaten srcn vdd sg13_lv_pmos w=240u l=0.4u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; 100 uA at low density for the upper swing end, L=0.4u doubles gm/gds over 0.2u
xcp2 outp hgatep srcp vdd sg13_lv_pmos w=240u l=0.4u ng=24 as=48.6p ad=45.6p ps=269.72u pd=249.12u ; matched to xcp1
xap1 vdd vss srcn hdriven vref_p vb_sink vb_auxp on ready cotar_auxp
xap2 vdd vss srcp hdrivep vref_p vb_sink vb_auxp on ready cotar_auxp

* OUTPUT LOAD
* Slows the main loop to about 21 MHz at tt, so that both boost loops cross at least
* twice as high at every corner.
xco1 outn vss cap_cmim w=31.5u l=31.5u ; 1.5 pF
xco2 outp vss cap_cmim w=31.5u l=31.5u ; matched to xco1

* GATE LINKS
* Each cascode gate wire is a drawn rsil resistor, so the boost bench can break the loop
* across it on the schematic and on the extracted netlist alike.
xrg1 driven gaten vss rsil w=0.5u l=0.5u b=0 ; minimum size, its pole on the gate is far above 10 GHz
xrg2 drivep gatep vss rsil w=0.5u l=0.5u b=0 ; matched to xrg1
xrg3 hdriven hgaten vss rsil w=0.5u l=0.5u b=0 ; matched to xrg1
xrg4 hdrivep hgatep vss rsil w=0.5u l=0.5u b=0 ; matched to xrg1

.ends cotar_core
