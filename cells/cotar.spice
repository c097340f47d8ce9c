* Cotar top level

.subckt cotar vdd vss inp inn outp outn vcmo iref en
xenable vdd vss en on off assist_b ready_p ready_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb outp outn vcmo cotar_enable
xbias vdd vss iref on off assist_b vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp vb_cmfb cotar_bias
xcore vdd vss inp inn outp outn vcmfb vb_tail vb_src vb_sink vref_n vref_p vb_lsp vb_auxp on off ready_p ready_b cotar_core
xcmfb vdd vss outp outn vcmo vcmfb vb_cmfb vb_sink on off cotar_cmfb
.ends cotar
