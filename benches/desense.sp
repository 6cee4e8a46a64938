desense.sp    Desensitisation of a weak tone by one blocker
* ----------------------------------------------------------------------------
* desense.sp    Desensitisation of a weak tone by one blocker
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
* A wanted tone of -70 dBm at 1.80 GHz, PD on, alone and against a blocker
* of -20, -16 and -10 dBm at 1.00 GHz and then at 2.40 GHz, the two
* frequencies of the model's blocker records, all available powers from the
* 100 ohm source.
* Both tones rise over 8 ns on a raised cosine, as in the two-tone bench.
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vwanted   tones      blocker  dc 0  sin(0 282.8427u 1.80e9)
Vblocker  blocker    0        dc 0  sin(0 0 2.40e9)
Bramp     emf        0        v = v(tones) * (time < 8n ? 0.5 * (1 - cos(3.14159265 * time / 8n)) : 1)
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Each run settles for 20 ns before a coherent 10 ns window, in 1 ps steps.
* The EMF peak of a tone of P dBm from 100 ohm is sqrt(8 * 100 * P).
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_none.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-20 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 1.00e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_1000mhz_m20.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-20 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 2.40e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_2400mhz_m20.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-16 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 1.00e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_1000mhz_m16.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-16 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 2.40e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_2400mhz_m16.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-10 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 1.00e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_1000mhz_m10.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-10 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 2.40e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_on_2400mhz_m10.dat vout vemf
destroy all
.endc
.end
