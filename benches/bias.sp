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
* Copies of the core devices
* ----------------------------------------------------------------------------
* The extraction renumbers the core's devices, so each stage's current is
* read from a bench-side copy of one p-side device, held at that device's
* terminal voltages by unit-gain sources. The copies draw nothing from the
* LNA. R2 carries M2's current, and each sink and PD gate sits at its vb
* node's voltage, since the gate resistors carry no DC current. The drawn
* core's transistors are single fingers, and away from tt the kit's model
* gives an array of nf fingers 1 to 3 % more or less current than as many
* single fingers at the same voltages, so each MOS copy is one drawn finger
* times the core's count. The bench takes no mismatch samples.
* R2, as in lna_cs
Ecsvdd    cs_vdd     0  vdd             0  1
Ecsy      cs_y       0  xlna.xcore.yp   0  1
Vcs       cs_vdd     cs_top  dc 0
XRcsa     cs_top     cs_y    vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XRcsb     cs_top     cs_y    vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* M4, twenty-six 10 um fingers as drawn
Ecdd      cd_out     0  outp            0  1
Ecdg      cd_gate    0  xlna.vbcd       0  1
Ecds      cd_vss     0  vss             0  1
Vcd       cd_out     cd_drain  dc 0
XMcd      cd_drain   cd_gate   cd_vss   cd_vss  sky130_fd_pr__nfet_01v8  w=10   l=0.15  nf=1
+ ad=2.9   as=2.9   pd=20.58   ps=20.58   m=26

* M5 of the p side, four 5 um fingers as drawn
Epdd      pd_x       0  xlna.xcore.xn   0  1
Epdg      pd_gate    0  xlna.vbpd       0  1
Vpdc      pd_x       pd_drain  dc 0
XMpd      pd_drain   pd_gate   cd_vss   cd_vss  sky130_fd_pr__nfet_01v8  w=5    l=0.3   nf=1
+ ad=1.45  as=1.45  pd=10.58   ps=10.58   m=4

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Currents are those of the p side's core devices: M1's from its Ls, M2's,
* M4's and M5's from the copies above. The enable figures come from two more
* operating points, with en low and then with pd_en low; vb_off_max_v is the
* largest of the four vb nodes, and i_pd_ua_off reads the PD replica in
* lna_bias times its finger ratio (4:40).
.control
set num_threads=1
op
let i_cg_ma = i(l.xinp.lsrc) * 1e3
let i_cs_ma = i(vcs) * 1e3
let i_cd_ma = i(vcd) * 1e3
let i_pd_ua = i(vpdc) * 1e6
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
