bias.sp    Bias currents and enables
* ----------------------------------------------------------------------------
* bias.sp    Bias currents and enables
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
* The source EMF is zero; every figure is an operating point.
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vemf      emf        0  dc 0
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Currents are those of the p side. The drawn core's devices are renumbered
* by the extraction, so M1's current is read from its Ls, and M2's, M4's and
* M5's from their replicas in lna_bias times the finger ratio (M2 20:2,
* M4 26:2, M5 4:40).
* The enable figures come from two more operating points, with en low and
* then with pd_en low; vb_off_max_v is the largest of the four vb nodes.
.control
set num_threads=1
op
let i_cg_ma = i(l.xinp.lsrc) * 1e3
let i_cs_ma = @m.xlna.xbias.xmrcs.msky130_fd_pr__nfet_01v8[id] * 10 * 1e3
let i_cd_ma = @m.xlna.xbias.xmrcd.msky130_fd_pr__nfet_01v8[id] * 13 * 1e3
let i_pd_ua = @m.xlna.xbias.xmrpd.msky130_fd_pr__nfet_01v8[id] * 0.1 * 1e6
let idd_ma = -i(vsupply) * 1e3
let en_high = v(en_drive)
set en_high = "$&en_high"
echo "i_cg_ma = $&i_cg_ma"
echo "i_cs_ma = $&i_cs_ma"
echo "i_cd_ma = $&i_cd_ma"
echo "i_pd_ua = $&i_pd_ua"
echo "idd_ma = $&idd_ma"

alter ven dc=0
op
let idd_off_ma = -i(vsupply) * 1e3
let vb_off_max_v = v(xlna.vbcg)
if v(xlna.vbcs) > vb_off_max_v
  let vb_off_max_v = v(xlna.vbcs)
end
if v(xlna.vbcd) > vb_off_max_v
  let vb_off_max_v = v(xlna.vbcd)
end
if v(xlna.vbpd) > vb_off_max_v
  let vb_off_max_v = v(xlna.vbpd)
end
echo "idd_off_ma = $&idd_off_ma"
echo "vb_off_max_v = $&vb_off_max_v"

alter ven dc=$en_high
alter vpd dc=0
op
let i_pd_ua_off = @m.xlna.xbias.xmrpd.msky130_fd_pr__nfet_01v8[id] * 0.1 * 1e6
echo "i_pd_ua_off = $&i_pd_ua_off"
.endc
.end
