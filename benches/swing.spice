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
* Each end is one DC sweep of vtarget from zero to 0.9 V in 1.25 mV steps, every point
* starting from the one before. A fresh operating point at each level failed on the schematic
* at slow_cold and at 0.6 V on the extracted core at tt, and ngspice's transient fallback
* leaves the 1 F servo where it started. A level is therefore used only where the hold node
* equals the error node, and an unsolved or missing level counts as below 66 dB.
* The gain at each level is the central difference d(outp - outn)/d(sump - sumn) over the two
* neighbouring levels, across which the input moves by 1.25 uV at 66 dB. That input difference
* is -v(hold) through the servo's linear sources, so Newton's last update of it stays below vntol
* (0.1 uV, as hold is under 0.1 mV) and the error left after that update is far smaller. On the
* same levels the gain agreed with an ac at 10 Hz to 0.01 dB at every corner, which is 0.1 mV of
* output at the ends.
save v(outp) v(outn) v(sump) v(sumn) v(hold) v(err) v(vcmo)

* The first level of each sweep is a fresh operating point. On some mismatch samples it needs
* more than the 50 iterations that a DC sweep allows by default, and then ngspice's transient
* fallback leaves the servo unsolved at zero.
option itl2=200
let step=1.25e-3
let stop=0.9
let expected=floor(stop/step+0.5)+1

* Made before the first analysis, so they stay in the constant plot
let upper=0
let lower=0
let unsolved_points=0
let solved_points=0
let cm_error_high_mv=0
let cm_error_low_mv=0
let last=0
let signed_step=0
let points=0
let k=0
let edge=0
let edge_index=0
let holding=0
let level=0
let rise=0
let slope=0
let gain=0
echo "level_v gain_db" > swing_curve.txt

foreach side 1 -1
  let last=$side*stop
  let signed_step=$side*step
  dc vtarget 0 $&last $&signed_step

  * SOLVED LEVELS
  let points=length(v(outp))
  let outd=v(outp)-v(outn)
  let input=v(sump)-v(sumn)
  let servo=abs(v(hold)-v(err))
  let cm_mv=1000*((v(outp)+v(outn))/2-v(vcmo))
  let unsolved_points=unsolved_points+expected-points
  let k=0
  while k < points
    if servo[k] > 1e-3
      let unsolved_points=unsolved_points+1
    else
      let solved_points=solved_points+1
    end
    let k=k+1
  end

  * GAIN AND EDGE
  let edge=0
  let edge_index=0
  let holding=1
  let k=1
  while k < points-1
    let level=$side*k*step
    let rise=input[k+1]-input[k-1]
    let slope=0
    let gain=0
    if servo[k-1] <= 1e-3 & servo[k] <= 1e-3 & servo[k+1] <= 1e-3 & rise ne 0
      let slope=(outd[k+1]-outd[k-1])/rise
    end
    if slope > 0
      let gain=db(slope)
      echo "$&level $&gain" >> swing_curve.txt
    end
    if gain < 66
      let holding=0
    end
    if holding
      let edge=k*step
      let edge_index=k
    end
    let k=k+1
  end

  * COMMON-MODE ERROR AT THE END
  if $side > 0
    let upper=edge
    let cm_error_high_mv=cm_mv[edge_index]
  else
    let lower=edge
    let cm_error_low_mv=cm_mv[edge_index]
  end
end

let swing_vpp=upper+lower
print swing_vpp upper lower unsolved_points solved_points
print cm_error_high_mv cm_error_low_mv
.endc
.end
