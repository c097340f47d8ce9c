Cotar input offset in unity differential feedback

.include cells/cotar.spice
.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* UNITY FEEDBACK
* The differential output is fed back to the inputs about vcmi, so the input difference is the offset.
ep sump 0 vol='vcmi - (v(outp)-v(outn))/2'
en sumn 0 vol='vcmi + (v(outp)-v(outn))/2'

xdut vdd 0 sump sumn outp outn vcmo iref en cotar

.control
op
let offset_mv=1000*(v(sumn)-v(sump))
print offset_mv
.endc
.end
