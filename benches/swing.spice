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
* RANGE
* Each end grows from zero in 20 mV steps of differential output until the gain first drops
* below 66 dB, and the last step is then halved four times, to 1.25 mV. The sweep stops at
* 0.9 V each way, far beyond what 1.08 V allows. Every step solves a new operating point,
* which is what the run's time goes on. Every vector is made before the first analysis, so
* it stays in the constant plot and is seen from each new one.
* A failed operating point falls back to a transient one, which leaves the 1 F servo where it
* started, at a wrong level with any gain. Each level is therefore solved first and kept
* only if the servo's hold node equals its error node, as it must at DC. A level with no
* solution counts as below 66 dB, so the figure is the range proven on solved points, and
* unsolved_points tells how many levels were refused.
let upper=0
let lower=0
let edge=0
let level=0
let width=0
let point_level=0
let point_gain=0
let unsolved_points=0
echo "level_v gain_db" > swing_curve.txt
foreach side 1 -1
  let edge=0
  let level=0.02
  while level < 0.905
    let point_level=$side*level
    alter vtarget dc=point_level
    op
    if abs(v(hold)-v(err)) > 1e-3
      let unsolved_points=unsolved_points+1
      break
    end
    ac lin 1 10 10
    let point_gain=db(v(outp)-v(outn))
    echo "$&point_level $&point_gain" >> swing_curve.txt
    if point_gain < 66
      break
    end
    let edge=level
    let level=level+0.02
  end
  let width=0.02
  repeat 4
    let width=width/2
    let point_level=$side*(edge+width)
    alter vtarget dc=point_level
    op
    if abs(v(hold)-v(err)) > 1e-3
      let unsolved_points=unsolved_points+1
    else
      ac lin 1 10 10
      if db(v(outp)-v(outn)) > 66
        let edge=edge+width
      end
    end
  end
  if $side > 0
    let upper=edge
  else
    let lower=edge
  end
end
let swing_vpp=upper+lower
print swing_vpp upper lower unsolved_points

* COMMON-MODE ERROR AT THE ENDS
alter vtarget dc=upper
op
if abs(v(hold)-v(err)) > 1e-3
  echo "error: no operating point at the upper end"
  quit 1
end
let cm_error_high_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_high_mv
alter vtarget dc=-lower
op
if abs(v(hold)-v(err)) > 1e-3
  echo "error: no operating point at the lower end"
  quit 1
end
let cm_error_low_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
print cm_error_low_mv
.endc
.end
