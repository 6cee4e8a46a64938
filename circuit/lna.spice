* ----------------------------------------------------------------------------
* lna.spice    Wideband LNA: core, bias and supply decoupling
* ----------------------------------------------------------------------------
.subckt lna inp inn outp outn ibias en pd_en vdd vss
Xcore   inp  inn  outp  outn  vbcg  vbcs  vbcd  vbpd  vdd  vss  lna_core
Xbias   ibias  en  pd_en  vbcg  vbcs  vbcd  vbpd  vdd  vss      lna_bias
Xdecap  vdd  vss                                                lna_decap
.ends lna
