Cotar boost loop gain, broken at each auxiliary amplifier output

.include cells/cotar.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* DIFFERENTIAL SERVO
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
ep sump 0 vol='vcmi - v(hold)/2'
en sumn 0 vol='vcmi + v(hold)/2'

* STAGE LOAD IN PHASE 2
xcfp sumn outp cap_cmim w=18.2u l=18.2u
xcfn sump outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

* LOOP BREAKS
* Each source sits across the gate wire between an auxiliary output and its cascode gate.
* A voltage run and a current run give the loop gain by Middlebrook's formula.
vbn xdut.xcore.gaten xdut.xcore.driven dc 0 ac 0
ibn 0 xdut.xcore.driven dc 0 ac 0
vbp xdut.xcore.hgaten xdut.xcore.hdriven dc 0 ac 0
ibp 0 xdut.xcore.hdriven dc 0 ac 0

.include benches/stage.spice

.control
op
* NMOS CASCODE LOOP
alter vbn acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcore.driven)/v(xdut.xcore.gaten)
alter vbn acmag=0
alter ibn acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbn)) - 1
let loop=(ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_n_hz when loop_db=0 cross=last
meas ac phase_n find loop_deg at=cross_n_hz
let pm_n_deg=180+phase_n
print pm_n_deg cross_n_hz
alter ibn acmag=0

* PMOS CASCODE LOOP
alter vbp acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcore.hdriven)/v(xdut.xcore.hgaten)
alter vbp acmag=0
alter ibp acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbp)) - 1
let loop=(ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_p_hz when loop_db=0 cross=last
meas ac phase_p find loop_deg at=cross_p_hz
let pm_p_deg=180+phase_p
print pm_p_deg cross_p_hz
.endc
.end
