model_desense.sp    Wanted tone against a blocker, for the model's b3
* ----------------------------------------------------------------------------
* model_desense.sp    Wanted tone against a blocker, for the model's b3
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* The model bench puts the corner's models, the netlists, circuit/lna.spice
* and benches/board.sp in front of the bench below.

* ----------------------------------------------------------------------------
* Bench
* ----------------------------------------------------------------------------
* The stimulus is the desense bench's: a wanted tone of -70 dBm at 1.80 GHz
* against a blocker of -10 dBm at 1.00 GHz and then at 2.40 GHz, raised over
* 8 ns on a raised cosine, available powers from the 100 ohm source. The
* wanted tone alone is the small-signal gain of model_ac.sp.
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
* Each run settles for 20 ns before a coherent 10 ns window, in 1 ps steps,
* PD on and then PD off. The wanted tone's line in these records moves by
* dB with any change of step, settling or window, because the blocker's
* slow settling leaks into its bin, so the records stay as the blocker
* terms were fitted. The EMF peak of a tone of P dBm from 100 ohm is
* sqrt(8 * 100 * P).
.save v(outp) v(outn) v(emf)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
alter vpd dc=0
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-10 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 1.00e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_off_1000mhz_m10.dat vout vemf
destroy all
let amplitude = sqrt(8 * 100 * 1e-3 * 10^(-10 / 10))
alter @vblocker[sin] = [ 0 $&amplitude 2.40e9 ]
tran 1p 30n
let vout = v(outp) - v(outn)
let vemf = v(emf)
wrdata desense_off_2400mhz_m10.dat vout vemf
destroy all
.endc
.end
