Cotar start-up from a 1 us supply ramp with en high and 0.25 V differential held on the stage

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
* Only the amplifier's supply ramps. The stage, the reference and the pins have their own.
vdd vdd 0 pwl(0 0 1u {vdd})
vsw vsw 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
vcmi vcmi 0 {vcmi}
xiref vbench iref ibias

* PHASES
* Phase 1 samples during the ramp, and phase 2 starts when the ramp ends.
vphi1 phi1 0 pwl(0 {vdd} 990n {vdd} 990.2n 0)
vphi2 phi2 0 pwl(0 0 1u 0 1.0002u {vdd})

* INPUT
vinp inp 0 {vcmi+0.125}
vinn inn 0 {vcmi-0.125}

xstage vsw 0 inp inn sump sumn outp outn vcmi vcmo phi1 phi2 stage
xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.save v(outp) v(outn) v(xdut.vb_sink) v(xdut.vb_src) v(xdut.vcmfb) v(xdut.xcore.foldn) v(xdut.xcore.srcn)

.control
* The ramp starts from a chip with every node at 0 V, so no operating point is solved. At
* slow_cold the unpowered circuit has no operating point that ngspice can find: its nodes
* are held only by 1e-20 A leakage and the 1 Tohm shunts.
tran 50p 3u 0 50p uic
let outd=v(outp)-v(outn)
let outc=(v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata startup.txt outd outc v(xdut.vb_sink) v(xdut.vb_src) v(xdut.vcmfb) v(xdut.xcore.foldn) v(xdut.xcore.srcn)
.endc
.end
