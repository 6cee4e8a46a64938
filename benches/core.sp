core.sp    Differential gain of the core at 1.8 GHz, PD on
* ----------------------------------------------------------------------------
* core.sp    Differential gain of the core at 1.8 GHz, PD on
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* Standalone runs use these lines. The sign-off tool replaces the models and
* the core with its corner's and the extracted core, and sets vdd and the
* temperature.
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
* Three points around 1.8 GHz; the middle one is printed.
.control
set num_threads=1
ac lin 3 1.7e9 1.9e9
let gain = db((v(outp) - v(outn)) / v(emf))
let gain_1g8 = gain[1]
echo "gain_1g8_db = $&gain_1g8"
.endc
.end
