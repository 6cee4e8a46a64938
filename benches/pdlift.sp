pdlift.sp    IIP3 lift from enabling post-distortion
* ----------------------------------------------------------------------------
* pdlift.sp    IIP3 lift from enabling post-distortion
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
* Two tones of equal available power at 1.80 and 1.90 GHz, PD on and off.
* The tones rise over 8 ns on a raised cosine, because a step start rings
* the 100 MHz board network (DC block with Ls) and its skirts land on the
* IM3 lines one bin away. The linear stand-in is a copy of one side's board
* input network into 50 ohm, so its IM3 shows the floor of the method,
* leakage from the board's own settling included.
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
* Each level runs 20 ns to settle and a coherent 10 ns window, in 8 ps steps,
* which move IIP3 by 0.04 dB at most against 1 ps and leave the IM3 lines
* 70 dB or more over the stand-in's. The IM3 lines still move by tenths of
* a dB with the window's place after 20 ns, so the settling stays. The EMF
* peak of a tone of P dBm from 100 ohm is sqrt(8 * 100 * P).
.save v(outp) v(outn) v(emf) v(linear)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The loop runs PD on first; the last line turns PD off for the second pass.
foreach mode on off
  foreach level -40 -30
    let amplitude = sqrt(8 * 100 * 1e-3 * 10^($level / 10))
    alter @vtone1[sin] = [ 0 $&amplitude 1.80e9 ]
    alter @vtone2[sin] = [ 0 $&amplitude 1.90e9 ]
    tran 8p 30n
    let vout = v(outp) - v(outn)
    let vemf = v(emf)
    let vlin = v(linear)
    let name = abs($level)
    wrdata twotone_{$mode}_m{$&name}.dat vout vemf vlin
    destroy all
  end
  alter vpd dc=0
end
.endc
.end
