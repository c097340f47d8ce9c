Cotar step settling in phase 2, 0.25 V differential step on the Cs bottom plates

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
* Sets the starting output to -0.25 V through 1 Gohm and holds still during the 1 us run.
eerr outd 0 outp outn 1
vtarget outd err dc -0.25
rservo err hold 1meg
cservo hold 0 1
ep drvp 0 vol='vcmi - v(hold)/2 - v(cmhold)'
en drvn 0 vol='vcmi + v(hold)/2 - v(cmhold)'
rdcp drvp sump 1g
rdcn drvn sumn 1g

* COMMON-MODE SERVO
* Gate leakage of the input pair flows out through the feed resistors and would lift the
* summing nodes by up to 0.16 V at fast_hot. The servo lowers both drives until the nodes
* sit at vcmi, and it holds still like the one above.
ecm cmerr 0 vol='1000*((v(sump)+v(sumn))/2 - vcmi)'
rcm cmerr cmhold 1meg
ccm cmhold 0 1

* STEP ON THE BOTTOM PLATES
* The bottom plates invert, so side p steps down to move the output up.
vstepp stepp 0 pwl(0 {vcmi+0.0625} 500n {vcmi+0.0625} 500.2n {vcmi-0.0625})
vstepn stepn 0 pwl(0 {vcmi-0.0625} 500n {vcmi-0.0625} 500.2n {vcmi+0.0625})
rsrcp stepp bottomp 100
rsrcn stepn bottomn 100

* STAGE IN PHASE 2
* Side p feeds sumn and closes Cf from outp, as in the stage.
xcs1p sumn bottomp cap_cmim w=18.2u l=18.2u
xcs2p sumn bottomp cap_cmim w=18.2u l=18.2u
xcs1n sump bottomn cap_cmim w=18.2u l=18.2u
xcs2n sump bottomn cap_cmim w=18.2u l=18.2u
xcfp sumn outp cap_cmim w=18.2u l=18.2u
xcfn sump outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.save v(outp) v(outn) v(sump) v(sumn)

.control
tran 50p 1u 0 50p
let outd=v(outp)-v(outn)
let input_cm=(v(sump)+v(sumn))/2
meas tran input_cm_v avg input_cm from=500n to=1u
set wr_singlescale
set wr_vecnames
wrdata step.txt outd
.endc
.end
