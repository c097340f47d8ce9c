Cotar wake from power-down with 0.25 V differential held on the stage

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vsw vsw 0 {vdd}
vbench vbench 0 {vdd}
vcm vcmo 0 {vcmo}
vcmi vcmi 0 {vcmi}
xiref vbench iref ibias

* ENABLE AND PHASES
* The stage samples through power-down, and en rising starts phase 2.
ven en 0 pwl(0 0 300n 0 300.2n {vdd})
vphi1 phi1 0 pwl(0 {vdd} 290n {vdd} 290.2n 0)
vphi2 phi2 0 pwl(0 0 300n 0 300.2n {vdd})

* INPUT
vinp inp 0 {vcmi+0.125}
vinn inn 0 {vcmi-0.125}

xstage vsw 0 inp inn sump sumn outp outn vcmi vcmo phi1 phi2 stage
xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.save v(outp) v(outn) v(vcmo) v(sump) v(sumn) v(xdut.ready_b) v(xdut.vb_sink) v(xdut.vb_src) v(xdut.vb_tail) v(xdut.vb_cmfb) v(xdut.vcmfb) v(xdut.xcore.foldn) v(xdut.xcore.srcn)

.control
tran 50p 2u 0 50p
let outd=v(outp)-v(outn)
let outc=(v(outp)+v(outn))/2
meas tran cm_final find outc at=2u
meas tran out_final find outd at=2u
let cm_error_mv=1000*(cm_final-v(vcmo)[0])
let final_error_pct=100*abs(out_final-0.5)
print cm_error_mv final_error_pct

* HELD CHARGE AND SEQUENCE
meas tran sump_min min v(sump) from=300n to=2u
meas tran sumn_min min v(sumn) from=300n to=2u
meas tran sump_max max v(sump) from=300n to=2u
meas tran sumn_max max v(sumn) from=300n to=2u
let sum_min_v=sump_min
if sumn_min < sump_min
  let sum_min_v=sumn_min
end
let sum_max_v=sump_max
if sumn_max > sump_max
  let sum_max_v=sumn_max
end
meas tran ready_at when v(xdut.ready_b)=0.5 fall=1
let ready_ns=1e9*ready_at-300
print sum_min_v sum_max_v ready_ns
set wr_singlescale
set wr_vecnames
wrdata wake.txt outd outc v(xdut.vb_sink) v(xdut.vb_src) v(xdut.vb_tail) v(xdut.vb_cmfb) v(xdut.vcmfb) v(xdut.xcore.foldn) v(xdut.xcore.srcn)
.endc
.end
