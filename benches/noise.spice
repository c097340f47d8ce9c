Cotar output noise of the gain-of-2 stage in phase 2, continuous-time estimate

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
vcmi vcmi 0 {vcmi}
xiref vbench iref ibias

* DC SERVOS
* Hold the output at zero and the summing nodes at vcmi, as in the step bench. The feed
* resistors are noiseless, because the stage has no such resistors.
eerr outd 0 outp outn 1
rservo outd hold 1meg noisy=0
cservo hold 0 1
ecm cmerr 0 vol='1000*((v(sump)+v(sumn))/2 - vcmi)'
rcm cmerr cmhold 1meg noisy=0
ccm cmhold 0 1
ep drvp 0 vol='vcmi - v(hold)/2 - v(cmhold)'
en drvn 0 vol='vcmi + v(hold)/2 - v(cmhold)'
rdcp drvp sump 1g noisy=0
rdcn drvn sumn 1g noisy=0

* STAGE IN PHASE 2
* The bottom plates are shorted together, which is vcmi for the differential mode.
vbottom bottom vcmi dc 0 ac 1
xcs1p sumn bottom cap_cmim w=18.2u l=18.2u
xcs2p sumn bottom cap_cmim w=18.2u l=18.2u
xcs1n sump bottom cap_cmim w=18.2u l=18.2u
xcs2n sump bottom cap_cmim w=18.2u l=18.2u
xcfp sumn outp cap_cmim w=18.2u l=18.2u
xcfn sump outn cap_cmim w=18.2u l=18.2u
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

* ABSOLUTE TEMPERATURE
btemp kelvin 0 v=temper+273.15

.control
option sparse
op
* Sampled noise of the stage: kT/C of each Cs pair, doubled to the output and summed over both sides
let ktc_output_uv=2*sqrt(2*1.380649e-23*v(kelvin)/2e-12)*1e6
print ktc_output_uv
noise v(outp,outn) vbottom dec 20 1k 10g 1
setplot noise2
let output_noise_uv=onoise_total*1e6
print output_noise_uv
.endc
.end
