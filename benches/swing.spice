Cotar incremental gain against differential output level, common mode left to the CMFB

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
ep drvp 0 vol='vcmi - v(hold)/2'
en drvn 0 vol='vcmi + v(hold)/2'
vacp sump drvp dc 0 ac 0.5
vacn drvn sumn dc 0 ac 0.5

* STAGE LOAD IN PHASE 2
xcfp sumn outp cap_cmim w=18.2u l=18.2u
xcfn sump outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.control
* The range grows from zero in 25 mV steps of differential output until the gain first drops below 66 dB.
let upper=0
let lower=0
let open_up=1
let open_down=1
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let level=0.025*$step
  if open_up > 0
    alter vtarget dc=level
    ac lin 1 10 10
    let gain=db(v(outp)-v(outn))
    if gain > 66
      let upper=level
    else
      let open_up=0
    end
  end
  if open_down > 0
    alter vtarget dc=-level
    ac lin 1 10 10
    let gain=db(v(outp)-v(outn))
    if gain > 66
      let lower=level
    else
      let open_down=0
    end
  end
end
let swing_vpp=upper+lower
print swing_vpp upper lower

* COMMON-MODE ERROR AT THE ENDS
alter vtarget dc=0.5
op
let cm_error_high_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_high_mv
alter vtarget dc=-0.5
op
let cm_error_low_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_low_mv
.endc
.end
