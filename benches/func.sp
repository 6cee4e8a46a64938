func.sp    Whole circuit from power-up, gain, power and spurs
* ----------------------------------------------------------------------------
* func.sp    Whole circuit from power-up, gain, power and spurs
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
* The supply ramps from 0 in 10 ns with en low, en rises at 20 ns and a
* -40 dBm tone at 1.8 GHz runs throughout. pd_en is static high. The EMF
* peak of -40 dBm from 100 ohm is sqrt(8 * 100 * 1e-7) = 8.944 mV. The DC
* values serve the operating point taken first, which gives the settled
* PD bias that the run must reach.
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  dc {vdd}  pwl(0 0  10n {vdd})
Ven       en_drive   0  dc {vdd}  pwl(0 0  20n 0  20.1n {vdd})
Vpd       pd_drive   0  dc {vdd}  pwl(0 0  10n {vdd})
Vtone     emf        0  dc 0  sin(0 8.944m 1.8e9)
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* The settled window is the last 20 ns, 36 cycles of the tone. An 8 ps step
* moves the gain by 0.002 dB and the largest spur by 0.02 dB against 2 ps.
.save v(outp) v(outn) v(emf) v(board_vdd) i(vsupply) v(xlna.vbpd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let bias_settled = v(xlna.vbpd)
set bias_settled = "$&bias_settled"
tran 8p 110n
meas tran bias_reached avg v(xlna.vbpd) from=90n to=110n
let pd_bias_error_mv = 1000 * abs(bias_reached - $bias_settled)
echo "pd_bias_error_mv = $&pd_bias_error_mv"
let vout = v(outp) - v(outn)
let vemf = v(emf)
let idd = -i(vsupply)
let vdd = v(board_vdd)
wrdata func.dat vout vemf idd vdd
.endc
.end
