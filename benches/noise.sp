noise.sp    Noise figure at 1.8 GHz; NF curve, PD on
* ----------------------------------------------------------------------------
* noise.sp    Noise figure at 1.8 GHz; NF curve, PD on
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
* The source resistors are noiseless, so the input-referred EMF noise is the
* DUT's alone: NF = 10 log10(1 + vn^2 / (4 k T0 100 ohm)). The default
* solver is kept because KLU breaks .noise. A one-point .noise leaves one
* plot, so the PD-off run is noise2.
.control
set num_threads=1
noise v(outp,outn) vemf lin 1 1.8e9 1.8e9
setplot noise1
let nf_on = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
set nf_on = "$&nf_on"

alter vpd dc=0
noise v(outp,outn) vemf lin 1 1.8e9 1.8e9
setplot noise2
let nf_off = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))

let nf_on = $nf_on
let nf_db = nf_on
if nf_off > nf_on
  let nf_db = nf_off
end
echo "nf_db = $&nf_db"
echo "nf_on_db = $&nf_on"
echo "nf_off_db = $&nf_off"

* NF curve over the band, PD on, for the datasheet plot. It runs after the
* figures, so it changes none of them. A swept .noise leaves its integrated
* noise as the current plot; the spectrum is the plot before it.
set wr_singlescale
set wr_vecnames
alter @vpd[dc] = @vsupply[dc]
noise v(outp,outn) vemf lin 41 0.5e9 2.5e9
setplot previous
let nf = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100))
wrdata nf_on.dat nf
.endc
.end
