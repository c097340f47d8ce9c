Cotar supply current enabled and in power-down, with a breakdown by block

.include benches/stage.spice

.param vcmi=0.25 vcmo=0.54

* SUPPLIES
* Each block has its own ammeter on the one vdd rail.
vdd vdd 0 {vdd}
vienable vdd vdd_enable 0
vibias vdd vdd_bias 0
vicore vdd vdd_core 0
vicmfb vdd vdd_cmfb 0
vbench vbench 0 {vdd}
ven en 0 {vdd}
vcm vcmo 0 {vcmo}
xiref vbench iref ibias

* INPUTS AND LOADS
vinp sump 0 {vcmi}
vinn sumn 0 {vcmi}
xclp outp 0 cap_cmim w=25.75u l=25.75u
xcln outn 0 cap_cmim w=25.75u l=25.75u
rpullp outp vcmo 1e12
rpulln outn vcmo 1e12

* AMPLIFIER BLOCKS
xenable vdd_enable 0 en on off assist_b ready_p ready_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb outp outn vcmo cotar_enable
xbias vdd_bias 0 iref on off assist_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb cotar_bias
xcore vdd_core 0 sump sumn outp outn vcmfb vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp on off ready_p ready_b cotar_core
xcmfb vdd_cmfb 0 outp outn vcmo vcmfb vb_cmfb vb_sink on off cotar_cmfb

.control
* ENABLED
tran 1n 2u 0 1n
meas tran idd_avg avg i(vdd) from=1.5u to=2u
meas tran enable_avg avg i(vienable) from=1.5u to=2u
meas tran bias_avg avg i(vibias) from=1.5u to=2u
meas tran core_avg avg i(vicore) from=1.5u to=2u
meas tran cmfb_avg avg i(vicmfb) from=1.5u to=2u
let idd_ua=-1e6*idd_avg
let enable_ua=1e6*enable_avg
let bias_ua=1e6*bias_avg
let core_ua=1e6*core_avg
let cmfb_ua=1e6*cmfb_avg
print idd_ua enable_ua bias_ua core_ua cmfb_ua

* POWER-DOWN, OUTPUTS FLOATING
* The stacked nodes settle at nA currents over about 10 us, so the average is taken after 20 us.
alter ven dc=0
tran 20n 24u 0 20n
meas tran float_avg avg i(vdd) from=22u to=24u
meas tran pd_enable_avg avg i(vienable) from=22u to=24u
meas tran pd_bias_avg avg i(vibias) from=22u to=24u
meas tran pd_core_avg avg i(vicore) from=22u to=24u
meas tran pd_cmfb_avg avg i(vicmfb) from=22u to=24u
let float_ua=-1e6*float_avg
let pd_enable_ua=1e6*pd_enable_avg
let pd_bias_ua=1e6*pd_bias_avg
let pd_core_ua=1e6*pd_core_avg
let pd_cmfb_ua=1e6*pd_cmfb_avg
print float_ua pd_enable_ua pd_bias_ua pd_core_ua pd_cmfb_ua
set floating=$&float_ua
op
let float_op_ua=-1e6*i(vdd)
print float_op_ua

* POWER-DOWN, OUTPUTS PULLED TO VCMO
alter rpullp r=100k
alter rpulln r=100k
tran 20n 24u 0 20n
meas tran pulled_avg avg i(vdd) from=22u to=24u
let pulled_ua=-1e6*pulled_avg
let ipd_ua=$floating
if pulled_ua > ipd_ua
  let ipd_ua=pulled_ua
end
print pulled_ua ipd_ua
op
let pulled_op_ua=-1e6*i(vdd)
print pulled_op_ua
.endc
.end
