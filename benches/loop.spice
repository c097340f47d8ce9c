Cotar loop gain of the gain-of-2 stage, differential injection at the amplifier inputs

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* DC SERVO
* Holds the summing nodes through 1 Gohm, so it sets the operating point and is open at the crossover.
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
ep drvp 0 vol='vcmi - v(hold)/2 - v(cmhold)'
en drvn 0 vol='vcmi + v(hold)/2 - v(cmhold)'
rdcp drvp netp 1g
rdcn drvn netn 1g

* COMMON-MODE SERVO
* Gate leakage of the input pair flows out through the feed resistors and would lift the
* summing nodes by up to 0.16 V at fast_hot. The servo lowers both drives until the nodes
* sit at vcmi, and it is open at the crossover like the one above.
ecm cmerr 0 vol='1000*((v(sump)+v(sumn))/2 - vcmi)'
rcm cmerr cmhold 1meg
ccm cmhold 0 1

* STAGE IN PHASE 2
* Cs bottom plates are shorted together, which is AC ground for the differential mode.
xcs1p netp bottom cap_cmim w=18.2u l=18.2u
xcs2p netp bottom cap_cmim w=18.2u l=18.2u
xcs1n netn bottom cap_cmim w=18.2u l=18.2u
xcs2n netn bottom cap_cmim w=18.2u l=18.2u
vbottom bottom 0 {vcmi}
xcfp netn outp cap_cmim w=18.2u l=18.2u
xcfn netp outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

* INJECTION
* The amplifier inputs are gates, so voltage injection alone gives the loop gain.
vinjp sump netp dc 0 ac 0.5
vinjn sumn netn dc 0 ac -0.5

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.control
op
let input_cm_v=(v(sump)+v(sumn))/2
print input_cm_v
ac dec 20 1k 10g
let loop=-(v(netp)-v(netn))/(v(sump)-v(sumn))
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac dc_loop_db find loop_db at=1k
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg
.endc
.end
