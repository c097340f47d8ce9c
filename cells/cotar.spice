* Cotar top level

.subckt cotar vdd vss inp inn outp outn vcmo iref en
xenable vdd vss en on off assist vb_tail vb_src vb_sink vref_n vref_p vb_lsn vb_lsp vb_auxn vb_auxp outp outn vcmo cotar_enable
xbias vdd vss iref on off assist vb_tail vb_src vb_sink vref_n vref_p vb_lsn vb_lsp vb_auxn vb_auxp cotar_bias
xcore vdd vss inp inn outp outn vcmfb vb_tail vb_src vb_sink vref_n vref_p vb_lsn vb_lsp vb_auxn vb_auxp on off cotar_core
xcmfb vdd vss outp outn vcmo vcmfb on off cotar_cmfb
.ends cotar
