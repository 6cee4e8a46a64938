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
* The LNA is built here from its blocks, as in lna and lna_core, so that
* probes can sit in each PD drain wire between lna_pd and the x node, and
* in each neutralisation wire between lna_cd's far plates and the outputs.
Xcg       inp  inn  xp  xn  vbcg  vdd  vss                lna_cg
Xcs       inp  inn  yp  yn  vbcs  vdd  vss                lna_cs
Xcd       xp   xn   yp  yn  outp  outn  platep  platen  vbcd  vdd  vss  lna_cd
Xpd       outp outn drainp  drainn  vbpd  vss             lna_pd
Xbias     ibias  en  pd_en  vbcg  vbcs  vbcd  vbpd  vdd  vss  lna_bias
Xdecap    vdd  vss                                        lna_decap
Vpdp      drainp  xp      dc 0  ac 0
Vpdn      drainn  xn      dc 0  ac 0
Ipdp      0       xp      dc 0  ac 0
Ipdn      0       xn      dc 0  ac 0
Vneutralp outp    platep  dc 0  ac 0
Vneutraln outn    platen  dc 0  ac 0
Ineutralp 0       platep  dc 0  ac 0
Ineutraln 0       platen  dc 0  ac 0
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Vemf      emf        0  dc 0
Xsource   emf  plane_p  plane_n  balun_source

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
* Middlebrook's double injection in each mode: Tv from a series voltage,
* Ti from a shunt current at the side that drives the loop (x, and the
* neutralisation plates), T = (Tv Ti - 1) / (Tv + Ti + 2).
* The n-side injections take sign -1 for the differential mode and +1 for
* the common mode. Each loop's figure is its larger mode's greatest |T| in
* dB; only one loop is broken at a time, the other's probes carry 0 V.
.control
set num_threads=1
let worst_pd = -1000
let worst_neutral = -1000
let first = 1
foreach loop pd neutral
  if first > 0
    set node = x
    set far = drain
  else
    set node = plate
    set far = out
  end
  foreach sign -1 1
    let side = $sign
    let phase = 90 - 90 * side
    alter @v{$loop}p[acmag] = 1
    alter @v{$loop}n[acmag] = 1
    alter @v{$loop}n[acphase] = $&phase
    alter @i{$loop}p[acmag] = 0
    alter @i{$loop}n[acmag] = 0
    ac dec 50 1e7 2e10
    let tv = -(v({$far}p) + side * v({$far}n)) / (v({$node}p) + side * v({$node}n))
    set voltage_plot = $curplot

    alter @v{$loop}p[acmag] = 0
    alter @v{$loop}n[acmag] = 0
    alter @i{$loop}p[acmag] = 1
    alter @i{$loop}n[acmag] = 1
    alter @i{$loop}n[acphase] = $&phase
    ac dec 50 1e7 2e10
    let iy = i(v{$loop}p) + side * i(v{$loop}n)
    let ti = -iy / (iy + 2)
    let tv = {$voltage_plot}.tv
    let loop_gain = (tv * ti - 1) / (tv + ti + 2)
    let loop_max = vecmax(db(loop_gain))
    alter @i{$loop}p[acmag] = 0
    alter @i{$loop}n[acmag] = 0
    if side < 0
      echo "{$loop}_loop_differential_db = $&loop_max"
    else
      echo "{$loop}_loop_common_db = $&loop_max"
    end
    if first > 0
      if loop_max > worst_pd
        let worst_pd = loop_max
      end
    else
      if loop_max > worst_neutral
        let worst_neutral = loop_max
      end
    end
  end
  let first = 0
end
echo "loop_gain_max_db = $&worst_pd"
echo "neutral_loop_max_db = $&worst_neutral"
.endc
.end
