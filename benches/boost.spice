Cotar boost loop gain, broken at each auxiliary amplifier output, against the main loop

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* DC SERVOS
* As in the loop bench: both hold the summing nodes through 1 Gohm, so they set the
* operating point and are open at every frequency that is measured.
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
ep drvp 0 vol='vcmi - v(hold)/2 - v(cmhold)'
en drvn 0 vol='vcmi + v(hold)/2 - v(cmhold)'
rdcp drvp netp 1g
rdcn drvn netn 1g
ecm cmerr 0 vol='1000*((v(sump)+v(sumn))/2 - vcmi)'
rcm cmerr cmhold 1meg
ccm cmhold 0 1

* STAGE IN PHASE 2
xcs1p netp bottom cap_cmim w=18.2u l=18.2u
xcs2p netp bottom cap_cmim w=18.2u l=18.2u
xcs1n netn bottom cap_cmim w=18.2u l=18.2u
xcs2n netn bottom cap_cmim w=18.2u l=18.2u
vbottom bottom 0 {vcmi}
xcfp netn outp cap_cmim w=18.2u l=18.2u
xcfn netp outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

* MAIN LOOP INJECTION
vinjp sump netp dc 0 ac 0
vinjn sumn netn dc 0 ac 0

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

* BOOST LOOP BREAKS
* Each source sits across the gate wire between an auxiliary output and its cascode gate.
* A voltage run and a current run give the loop gain by Middlebrook's formula.
vbn xdut.xcore.gaten xdut.xcore.driven dc 0 ac 0
ibn 0 xdut.xcore.driven dc 0 ac 0
vbp xdut.xcore.hgaten xdut.xcore.hdriven dc 0 ac 0
ibp 0 xdut.xcore.hdriven dc 0 ac 0

.control
op

* MAIN LOOP
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac dec 20 1k 10g
let loop=-(v(netp)-v(netn))/(v(sump)-v(sumn))
let loop_db=db(loop)
meas ac main_cross_hz when loop_db=0 cross=last
alter vinjp acmag=0
alter vinjn acmag=0

* NMOS CASCODE LOOP
* The fold-node pole is where the cascode's gate-to-source gain, foldn over gaten in the
* voltage run, has fallen 3 dB below its 1 MHz value, since the fold node's own RC sets
* that corner.
alter vbn acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcore.driven)/v(xdut.xcore.gaten)
let fold=db(v(xdut.xcore.foldn)/v(xdut.xcore.gaten))
meas ac fold_1m_db find fold at=1meg
let fold_drop=fold-fold_1m_db
meas ac fold_pole_hz when fold_drop=-3 fall=1
alter vbn acmag=0
alter ibn acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbn)) - 1
let loop=(ac2.tv*ti - 1)/(ac2.tv + ti + 2)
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
let src=db(v(xdut.xcore.srcn)/v(xdut.xcore.hgaten))
meas ac src_1m_db find src at=1meg
let src_drop=src-src_1m_db
meas ac src_pole_hz when src_drop=-3 fall=1
alter vbp acmag=0
alter ibp acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbp)) - 1
let loop=(ac4.tv*ti - 1)/(ac4.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_p_hz when loop_db=0 cross=last
meas ac phase_p find loop_deg at=cross_p_hz
let pm_p_deg=180+phase_p
print pm_p_deg cross_p_hz

* CROSSOVER RATIOS
let ratio_n=ac3.cross_n_hz/ac1.main_cross_hz
let ratio_p=ac5.cross_p_hz/ac1.main_cross_hz
let boost_ratio=ratio_n*(ratio_n le ratio_p)+ratio_p*(ratio_n gt ratio_p)
let fold_ratio_n=ac2.fold_pole_hz/ac3.cross_n_hz
let fold_ratio_p=ac4.src_pole_hz/ac5.cross_p_hz
print ratio_n ratio_p boost_ratio fold_ratio_n fold_ratio_p
.endc
.end
