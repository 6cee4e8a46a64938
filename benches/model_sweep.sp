model_sweep.sp    Two-tone level sweep for the model's a3 and a5
* ----------------------------------------------------------------------------
* model_sweep.sp    Two-tone level sweep for the model's a3 and a5
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* The model bench puts the corner's models, the netlists, circuit/lna.spice
* and benches/board.sp in front of the bench below.

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* The stimulus is the twotone bench's: two tones of equal available power
* at 1.80 and 1.90 GHz, raised over 8 ns on a raised cosine, and the linear
* stand-in, a copy of one side's board input network into 50 ohm.
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vtone1    tones      tone2  dc 0  sin(0 1m 1.80e9)
Vtone2    tone2      0      dc 0  sin(0 1m 1.90e9)
Bramp     emf        0      v = v(tones) * (time < 8n ? 0.5 * (1 - cos(3.14159265 * time / 8n)) : 1)
Xsource   emf  plane_p  plane_n  balun_source
Elinear   linear_source  0  emf  0  0.5
Rsource   linear_source  linear_plane  50
Xlinear   linear_plane   linear  0  board_input
Rload     linear  0  50

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Each level runs 20 ns to settle and a coherent 10 ns window. The levels
* of a3 and m3, -40 and -30 dBm, run in 2 ps steps, because a 4 ps step
* moves m3, which rests on the split between the two IM3 lines, by 0.3 dB;
* the levels of a5 run in 4 ps steps. The EMF peak of a tone of P dBm from
* 100 ohm is sqrt(8 * 100 * P). PD on takes four levels and PD off three,
* since the PD-off IM3 at -40 dBm adds little to its fit.
.save v(outp) v(outn) v(emf) v(linear)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach level -40 -30 -20 -10
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^($level / 10))
  alter @vtone1[sin] = [ 0 $&amplitude 1.80e9 ]
  alter @vtone2[sin] = [ 0 $&amplitude 1.90e9 ]
  if $level < -25
    tran 2p 30n
  else
    tran 4p 30n
  end
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  let vlin = v(linear)
  let name = abs($level)
  wrdata twotone_on_m{$&name}.dat vout vemf vlin
  destroy all
end

alter vpd dc=0
foreach level -30 -20 -10
  let amplitude = sqrt(8 * 100 * 1e-3 * 10^($level / 10))
  alter @vtone1[sin] = [ 0 $&amplitude 1.80e9 ]
  alter @vtone2[sin] = [ 0 $&amplitude 1.90e9 ]
  if $level < -25
    tran 2p 30n
  else
    tran 4p 30n
  end
  let vout = v(outp) - v(outn)
  let vemf = v(emf)
  let vlin = v(linear)
  let name = abs($level)
  wrdata twotone_off_m{$&name}.dat vout vemf vlin
  destroy all
end
.endc
.end
