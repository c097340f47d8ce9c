Cotar open-loop differential gain in the gain-of-2 stage load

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
* Closes the differential loop at DC only (tau of 1e6 s), so the 10 Hz gain is the open-loop gain.
eerr err 0 outp outn 1
rservo err hold 1meg
cservo hold 0 1
ep drvp 0 vol='vcmi - v(hold)/2'
en drvn 0 vol='vcmi + v(hold)/2'
vacp sump drvp dc 0 ac 0.5
vacn drvn sumn dc 0 ac 0.5

* STAGE LOAD IN PHASE 2
xcfp sumn outp cap_cmim w=18.2u l=18.2u
xcfn sump outn cap_cmim w=18.2u l=18.2u
xcs1p sump 0 cap_cmim w=18.2u l=18.2u
xcs2p sump 0 cap_cmim w=18.2u l=18.2u
xcs1n sumn 0 cap_cmim w=18.2u l=18.2u
xcs2n sumn 0 cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

* INPUT CURRENT PROBES
vprobep sump dutp dc 0
vproben sumn dutn dc 0

xdut vdd 0 dutp dutn outp outn vcmo iref en cotar

* TEST CURRENTS
* Push-pull pairs into the outputs and into the fold nodes, off until the resistance runs.
itp 0 outp dc 0 ac 0
itn outn 0 dc 0 ac 0
ifp 0 xdut.xcore.foldp dc 0 ac 0
ifn xdut.xcore.foldn 0 dc 0 ac 0

.control
op
ac dec 10 1 1g
let gain_db=db(v(outp)-v(outn))
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0
let phase_deg=180/pi*cph(v(outp)-v(outn))

* INPUT CAPACITANCE
* Each input's capacitance to AC ground under the differential drive, which the model
* needs for the stage's feedback factor.
let input_pf=1e12*imag(i(vprobep)/v(sump))/(2*pi*frequency)
meas ac cin_pf find input_pf at=1meg
set wr_singlescale
set wr_vecnames
wrdata ac.txt gain_db phase_deg

* OUTPUT RESISTANCE OF EACH SIDE
* A test current leaves the outp side only through the fold node's conductance to ground
* (gf) and the source node's to vdd (gs). The output run and the fold run give both, and
* from them the current of each cascode in the output run.
alter vacp acmag=0
alter vacn acmag=0
alter itp acmag=1
alter itn acmag=1
ac lin 1 10 10
let fold=v(xdut.xcore.foldp)
let src=v(xdut.xcore.srcp)
let out=v(outp)
alter itp acmag=0
alter itn acmag=0
alter ifp acmag=1
alter ifn acmag=1
ac lin 1 10 10
let fold=v(xdut.xcore.foldp)
let src=v(xdut.xcore.srcp)
let det=ac2.fold*src-ac2.src*fold
let gf=(src-ac2.src)/det
let gs=(ac2.fold-fold)/det
let rout_n_mohm=real(ac2.out/(gf*ac2.fold))/1e6
let rout_p_mohm=real(ac2.out/(gs*ac2.src))/1e6
print rout_n_mohm rout_p_mohm
.endc
.end
