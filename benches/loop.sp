loop.sp    Post-distortion loop gain, differential and common mode
* ----------------------------------------------------------------------------
* loop.sp    Post-distortion loop gain, differential and common mode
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
* The LNA is built here from its blocks, as in lna and lna_core, so that a
* probe can sit in each PD drain wire between lna_pd and the x node.
Xcg       inp  inn  xp  xn  vbcg  vdd  vss                lna_cg
Xcs       inp  inn  yp  yn  vbcs  vdd  vss                lna_cs
Xcd       xp   xn   yp  yn  outp  outn  outp  outn  vbcd  vdd  vss  lna_cd
Xpd       outp outn drainp  drainn  vbpd  vss             lna_pd
Xbias     ibias  en  pd_en  vbcg  vbcs  vbcd  vbpd  vdd  vss  lna_bias
Xdecap    vdd  vss                                        lna_decap
Vprobep   drainp  xp  dc 0  ac 0
Vproben   drainn  xn  dc 0  ac 0
Iinjectp  0  xp  dc 0  ac 0
Iinjectn  0  xn  dc 0  ac 0
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vemf      emf        0  dc 0
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Middlebrook's double injection in each mode: Tv from a series voltage,
* Ti from a shunt current at the x side, T = (Tv Ti - 1) / (Tv + Ti + 2).
* The n-side injections take sign -1 for the differential mode and +1 for
* the common mode. The figure is the larger mode's greatest |T| in dB.
.control
set num_threads=1
let worst = -1000
foreach sign -1 1
  let side = $sign
  let phase = 90 - 90 * side
  alter @vprobep[acmag] = 1
  alter @vproben[acmag] = 1
  alter @vproben[acphase] = $&phase
  alter @iinjectp[acmag] = 0
  alter @iinjectn[acmag] = 0
  ac dec 50 1e7 2e10
  let tv = -(v(drainp) + side * v(drainn)) / (v(xp) + side * v(xn))
  set voltage_plot = $curplot

  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iinjectp[acmag] = 1
  alter @iinjectn[acmag] = 1
  alter @iinjectn[acphase] = $&phase
  ac dec 50 1e7 2e10
  let iy = i(vprobep) + side * i(vproben)
  let ti = -iy / (iy + 2)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_max = vecmax(db(loop))
  if side < 0
    echo "loop_gain_differential_db = $&loop_max"
  else
    echo "loop_gain_common_db = $&loop_max"
  end
  if loop_max > worst
    let worst = loop_max
  end
end
echo "loop_gain_max_db = $&worst"
.endc
.end
