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

* TRANSCONDUCTANCE AND HALF-LOAD PROBES
* icmp and icmn push a common-mode current into the outputs with the loop closed. chold is
* made 1 F only for the half-load run, where it holds the sink gates, so the current
* injected into the output half returns through vbreak after the half load and its mirror.
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0
ihalf 0 xdut.xcmfb.outsum dc 0 ac 0
chold xdut.vcmfb 0 1e-18

.control
op

* DC TRANSCONDUCTANCE
* One ampere into each output moves the common mode by 1/G, G per side.
alter icmp acmag=1
alter icmn acmag=1
ac lin 1 1k 1k
let g_cm_us=1e6/mag((v(outp)+v(outn))/2)
print g_cm_us
alter icmp acmag=0
alter icmn acmag=0

* HALF-LOAD POLE
alter chold 1
alter ihalf acmag=1
ac dec 20 1k 10g
let half=mag(i(vbreak))
meas ac half_pole_hz when half=half[0]/sqrt(2) fall=1
print half_pole_hz
alter ihalf acmag=0
alter chold 1e-18

* ZERO DIFFERENTIAL OUTPUT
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

* POSITIVE SWING END
alter vtarget dc=0.5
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
let loop=(ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg cross_hz
.endc
.end
