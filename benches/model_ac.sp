model_ac.sp    Gain from the EMF for the model's a1 and poles
* ----------------------------------------------------------------------------
* model_ac.sp    Gain from the EMF for the model's a1 and poles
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
* Complex gain from the EMF, 0.1 to 10 GHz in 10 MHz steps, PD on then off.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode on off
  ac lin 991 0.1e9 10e9
  let gain = (v(outp) - v(outn)) / v(emf)
  wrdata model_ac_{$mode}.dat gain
  destroy all
  alter vpd dc=0
end
.endc
.end
