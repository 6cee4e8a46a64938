* ----------------------------------------------------------------------------
* lna_core.spice    Signal path of the LNA, drawn as one cell
* ----------------------------------------------------------------------------
.subckt lna_core inp inn outp outn vbcg vbcs vbcd vbpd vdd vss
Xcg  inp   inn   xp  xn  vbcg  vdd  vss                          lna_cg
Xcs  inp   inn   yp  yn  vbcs  vdd  vss                          lna_cs
Xcd  xp    xn    yp  yn  outp  outn  outp  outn  vbcd  vdd  vss  lna_cd
Xpd  outp  outn  xp  xn  vbpd  vss                               lna_pd
.ends lna_core
