ac.sp    Small-signal gain and flatness, both PD modes
* ----------------------------------------------------------------------------
* ac.sp    Small-signal gain and flatness, both PD modes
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
Vemf      emf        0  dc 0  ac 1
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Gain is taken from the source EMF over 0.5 to 2.5 GHz in 10 MHz steps,
* with PD on and then off; the worse of the two modes is printed.
.control
set num_threads=1
ac lin 201 0.5e9 2.5e9
let gain = db((v(outp) - v(outn)) / v(emf))
let gain_min_on = vecmin(gain)
let gain_max_on = vecmax(gain)
let gain_1g8 = gain[130]
set gain_min_on = "$&gain_min_on"
set gain_max_on = "$&gain_max_on"
set gain_1g8_on = "$&gain_1g8"

alter vpd dc=0
ac lin 201 0.5e9 2.5e9
let gain = db((v(outp) - v(outn)) / v(emf))
let gain_min_off = vecmin(gain)
let gain_max_off = vecmax(gain)
let gain_1g8 = gain[130]

let gain_min_on = $gain_min_on
let gain_max_on = $gain_max_on
let gain_1g8_on = $gain_1g8_on
let gain_min_db = gain_min_on
if gain_min_off < gain_min_on
  let gain_min_db = gain_min_off
end
let ripple_on = gain_max_on - gain_min_on
let ripple_off = gain_max_off - gain_min_off
let gain_ripple_db = ripple_on
if ripple_off > ripple_on
  let gain_ripple_db = ripple_off
end
let gain_step_db = abs(gain_1g8_on - gain_1g8)
echo "gain_min_db = $&gain_min_db"
echo "gain_ripple_db = $&gain_ripple_db"
echo "gain_min_on_db = $&gain_min_on"
echo "gain_min_off_db = $&gain_min_off"
echo "gain_1g8_db = $&gain_1g8_on"
echo "gain_step_db = $&gain_step_db"
.endc
.end
