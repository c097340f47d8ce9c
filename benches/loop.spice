Cotar loop gain of the gain-of-2 stage, differential double injection at the amplifier inputs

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
* The stage's 1.5 pF behind the break is only about five times the amplifier's input
* capacitance, so a voltage alone reads high. A current is injected at the same point as
* well, and the two runs are combined as in Middlebrook's double injection.
vinjp sump netp dc 0 ac 0.5
vinjn sumn netn dc 0 ac -0.5
iinjp 0 sump dc 0 ac 0
iinjn sumn 0 dc 0 ac 0

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.control
op
let input_cm_v=(v(sump)+v(sumn))/2
print input_cm_v

* VOLTAGE INJECTION
* Below about 10 kHz the fold nodes move several times as far as the inputs, and the
* amplifier's input capacitance turns negative (-1.7 pF at 1 kHz at fast_hot), which swings
* the combined phase through 180 degrees. The sweep starts at 100 kHz, where the main loop is
* a plain integrator, so the phase at the crossover unwraps from -90 degrees.
ac dec 20 100k 10g
let voltage_loop=-(v(netp)-v(netn))/(v(sump)-v(sumn))

* CURRENT INJECTION
* One ampere goes into the differential node. The voltage sources carry the part that flows
* back into the stage, and the rest flows into the amplifier.
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
ac dec 20 100k 10g
let stage_current=i(vinjp)-i(vinjn)
let current_loop=stage_current/(1-stage_current)

* LOOP GAIN
let voltage=ac1.voltage_loop
let loop=(voltage*current_loop-1)/(voltage+current_loop+2)
let loop_db=db(loop)
let loop_deg=180/pi*cph(loop)
meas ac cross_hz when loop_db=0 cross=last
meas ac phase find loop_deg at=cross_hz
let pm_deg=180+phase
print pm_deg
.endc
.end
