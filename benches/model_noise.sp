model_noise.sp    Input-referred noise for the model's NF terms
* ----------------------------------------------------------------------------
* model_noise.sp    Input-referred noise for the model's NF terms
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* The model bench puts the corner's models, the netlists, circuit/lna.spice
* and benches/board.sp in front of the bench below.

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vemf      emf        0  dc 0  ac 1
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* EMF-referred noise density at 1.80 and 1.85 GHz, PD on then off. The
* source resistors are noiseless, so the density is the DUT's alone. Each
* noise analysis adds two plots, the spectrum first, so the PD-off spectrum
* is noise3 and not noise1. The default solver is kept because KLU breaks
* .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vemf lin 2 1.80e9 1.85e9
setplot noise1
wrdata model_noise_on.dat inoise_spectrum

alter vpd dc=0
noise v(outp,outn) vemf lin 2 1.80e9 1.85e9
setplot noise3
wrdata model_noise_off.dat inoise_spectrum
.endc
.end
