p1db.sp    Input 1 dB compression at 1.8 GHz
* ----------------------------------------------------------------------------
* p1db.sp    Input 1 dB compression at 1.8 GHz
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* Standalone runs use these lines. The sign-off tool replaces the models and
* leaf blocks with its corner's and sets vdd and the temperature.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lna_cg.spice
.include ../circuit/lna_cs.spice
.include ../circuit/lna_cd.spice
.include ../circuit/lna_pd.spice
.include ../circuit/lna_bias.spice
.include ../circuit/lna_decap.spice
.param vdd=1.8
.include environment.sp

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vtone     emf        0  dc 0  sin(0 1m 1.8e9)
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* One tone at -30 dBm for the small-signal gain, then from -20 to -6 dBm in
* 2 dB steps, which hold the 1 dB point at tt, ss_cold and ff_high_1v98_cold
* (-9.3 to -14.3 dBm). Each level runs 5 ns to settle and a coherent 10 ns
* window, in 8 ps steps, PD on. Above -10 dBm the gain still moves by 0.1 to
* 0.2 dB between the halves of the window as the bias shifts, so neither the
* settling nor the window is shortened.
.save v(outp) v(outn) v(emf)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -30 -20 -18 -16 -14 -12 -10 -8 -6
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^($level / 10))
  alter @vtone[sin] = [ 0 $&amplitude 1.8e9 ]
  tran 8p 15n
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  let name = abs($level)
  wrdata p1db_m{$&name}.dat vout vemf
  destroy all
end
.endc
.end
