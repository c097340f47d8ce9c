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
xiref_main vbench iref_main ibias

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

* MAIN LOOP
* A second amplifier in the loop bench's phase 2 stage, with its own servos and injection.
eerr_main err_main 0 outp_main outn_main 1
rservo_main err_main hold_main 1meg
cservo_main hold_main 0 1
ep_main drvp_main 0 vol='vcmi - v(hold_main)/2 - v(cmhold_main)'
en_main drvn_main 0 vol='vcmi + v(hold_main)/2 - v(cmhold_main)'
rdcp_main drvp_main netp_main 1g
rdcn_main drvn_main netn_main 1g
ecm_main cmerr_main 0 vol='1000*((v(sump_main)+v(sumn_main))/2 - vcmi)'
rcm_main cmerr_main cmhold_main 1meg
ccm_main cmhold_main 0 1
xcs1p_main netp_main bottom_main cap_cmim w=18.2u l=18.2u
xcs2p_main netp_main bottom_main cap_cmim w=18.2u l=18.2u
xcs1n_main netn_main bottom_main cap_cmim w=18.2u l=18.2u
xcs2n_main netn_main bottom_main cap_cmim w=18.2u l=18.2u
vbottom_main bottom_main 0 {vcmi}
xcfp_main netn_main outp_main cap_cmim w=18.2u l=18.2u
xcfn_main netp_main outn_main cap_cmim w=18.2u l=18.2u
xclp_main outp_main 0 cap_cmim w=25.75u l=25.75u
xcln_main outn_main 0 cap_cmim w=25.75u l=25.75u
vinjp_main sump_main netp_main dc 0 ac 0
vinjn_main sumn_main netn_main dc 0 ac 0

xmain vdd 0 sump_main sumn_main outp_main outn_main vcmo iref_main en cotar

.control
op

* NMOS CASCODE LOOP
alter vbn acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcore.driven)/v(xdut.xcore.gaten)
* The fold-node pole is where the cascode's gate-to-source gain, foldn over gaten in this
* run, has fallen 3 dB below its 1 MHz value, since the fold node's own RC sets that corner.
let fold=db(v(xdut.xcore.foldn)/v(xdut.xcore.gaten))
meas ac fold_1m_db find fold at=1meg
let fold_drop=fold-fold_1m_db
meas ac fold_pole_hz when fold_drop=-3 fall=1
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
let src=db(v(xdut.xcore.srcn)/v(xdut.xcore.hgaten))
meas ac src_1m_db find src at=1meg
let src_drop=src-src_1m_db
meas ac src_pole_hz when src_drop=-3 fall=1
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
alter ibp acmag=0

* MAIN LOOP
alter vinjp_main acmag=0.5
alter vinjn_main acmag=-0.5
ac dec 20 1k 10g
let loop=-(v(netp_main)-v(netn_main))/(v(sump_main)-v(sumn_main))
let loop_db=db(loop)
meas ac main_cross_hz when loop_db=0 cross=last

* CROSSOVER RATIOS
let ratio_n=ac2.cross_n_hz/main_cross_hz
let ratio_p=ac4.cross_p_hz/main_cross_hz
let boost_ratio=ratio_n*(ratio_n le ratio_p)+ratio_p*(ratio_n gt ratio_p)
let fold_ratio_n=ac1.fold_pole_hz/ac2.cross_n_hz
let fold_ratio_p=ac3.src_pole_hz/ac4.cross_p_hz
print main_cross_hz ratio_n ratio_p boost_ratio fold_ratio_n fold_ratio_p
.endc
.end
