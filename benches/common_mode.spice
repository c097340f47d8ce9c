Cotar output common-mode error at zero and at 0.25 V per side, common mode left to the CMFB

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

.control
* Each level is kept only if the servo's hold node equals its error node, as it must at DC.
op
if abs(v(hold)-v(err)) > 1e-3
  echo "error: no operating point at zero"
  quit 1
end
let cm_error_zero_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_zero_mv

alter vtarget dc=0.5
op
if abs(v(hold)-v(err)) > 1e-3
  echo "error: no operating point at +0.5 V"
  quit 1
end
let cm_error_high_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_high_mv

alter vtarget dc=-0.5
op
if abs(v(hold)-v(err)) > 1e-3
  echo "error: no operating point at -0.5 V"
  quit 1
end
let cm_error_low_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_low_mv
.endc
.end
