Cotar common-mode loop gain, broken at vcmfb, at zero and at 0.25 V per side

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* DIFFERENTIAL SERVO
* vtarget sets the differential output that the servo holds at DC.
eerr outd 0 outp outn 1
vtarget outd err dc 0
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

* LOOP BREAK
* The source sits across the minimum rsil link from the CMFB diode node to the sink gates, as
* the boost bench breaks its loops across the core's gate links.
vbreak xdut.vcmfb xdut.xcmfb.sense dc 0 ac 0
ibreak 0 xdut.xcmfb.sense dc 0 ac 0

.control
op
* ZERO DIFFERENTIAL OUTPUT
alter vbreak acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcmfb.sense)/v(xdut.vcmfb)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbreak)) - 1
let loop=(ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg cross_hz
alter ibreak acmag=0

* POSITIVE SWING END
alter vtarget dc=0.5
alter vbreak acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcmfb.sense)/v(xdut.vcmfb)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbreak)) - 1
let loop=(ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg cross_hz
alter ibreak acmag=0

* NEGATIVE SWING END
alter vtarget dc=-0.5
alter vbreak acmag=1
ac dec 20 1k 10g
let tv=-v(xdut.xcmfb.sense)/v(xdut.vcmfb)
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 20 1k 10g
let ti=1/(-i(vbreak)) - 1
let loop=(ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg cross_hz
.endc
.end
