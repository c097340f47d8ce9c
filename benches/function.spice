Cotar woken from power-down, six conversions of the gain-of-2 stage over 0.25 V differential either way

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
* en rises at 100 ns and the first conversion starts 200 ns later. Each conversion takes 400 ns:
* 180 ns of phase 1, 10 ns gap, 200 ns of phase 2, 10 ns gap.
ven en 0 pwl(0 0 100n 0 100.2n {vdd})
vphi1 phi1 0 pulse(0 {vdd} 300n 200p 200p 179.8n 400n 6)
vphi2 phi2 0 pulse(0 {vdd} 490n 200p 200p 199.8n 400n 6)

* INPUT
* A new differential level is applied in the gap before each phase 1.
vinp inp 0 pwl(0 {vcmi-0.125}
+ 695n {vcmi-0.125} 695.2n {vcmi-0.075}
+ 1095n {vcmi-0.075} 1095.2n {vcmi-0.025}
+ 1495n {vcmi-0.025} 1495.2n {vcmi+0.025}
+ 1895n {vcmi+0.025} 1895.2n {vcmi+0.075}
+ 2295n {vcmi+0.075} 2295.2n {vcmi+0.125})
vinn inn 0 pwl(0 {vcmi+0.125}
+ 695n {vcmi+0.125} 695.2n {vcmi+0.075}
+ 1095n {vcmi+0.075} 1095.2n {vcmi+0.025}
+ 1495n {vcmi+0.025} 1495.2n {vcmi-0.025}
+ 1895n {vcmi-0.025} 1895.2n {vcmi-0.075}
+ 2295n {vcmi-0.075} 2295.2n {vcmi-0.125})

xstage vsw 0 inp inn sump sumn outp outn vcmi vcmo phi1 phi2 stage
xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.save v(outp) v(outn) v(inp) v(inn)

.control
tran 50p 2.75u 0 50p
let outd=v(outp)-v(outn)
let ind=v(inp)-v(inn)

* END OF EACH PHASE 2
meas tran out1 find outd at=689n
meas tran out2 find outd at=1089n
meas tran out3 find outd at=1489n
meas tran out4 find outd at=1889n
meas tran out5 find outd at=2289n
meas tran out6 find outd at=2689n
meas tran in1 find ind at=689n
meas tran in2 find ind at=1089n
meas tran in3 find ind at=1489n
meas tran in4 find ind at=1889n
meas tran in5 find ind at=2289n
meas tran in6 find ind at=2689n
let errors=vector(6)
let errors[0]=100*abs(out1-2*in1)
let errors[1]=100*abs(out2-2*in2)
let errors[2]=100*abs(out3-2*in3)
let errors[3]=100*abs(out4-2*in4)
let errors[4]=100*abs(out5-2*in5)
let errors[5]=100*abs(out6-2*in6)
let error_pct=vecmax(errors)
print error_pct
set wr_singlescale
set wr_vecnames
wrdata function.txt outd
.endc
.end
