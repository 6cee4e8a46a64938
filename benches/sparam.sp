sparam.sp    S-parameters and stability from Z injection
* ----------------------------------------------------------------------------
* sparam.sp    S-parameters and stability from Z injection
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
* Port 1 is the differential source plane, port 2 the output with the mixer
* load inside. A 1 A AC current enters one port while the other stays open,
* so each run gives one column of Z. The 1 Gohm resistors only give the
* DC-blocked plane a DC path.
Xlna      inp  inn  outp  outn  ibias  en  pd_en  vdd  vss  lna
Vsupply   board_vdd  0  {vdd}
Ven       en_drive   0  {vdd}
Vpd       pd_drive   0  {vdd}
Iport1    plane_n  plane_p  dc 0  ac 1
Iport2    outn     outp     dc 0  ac 0
Rplanep   plane_p  0        1e9
Rplanen   plane_n  0        1e9

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The loop runs PD on first; the last line turns PD off for the second pass.
foreach mode on off
  alter @iport1[acmag] = 1
  alter @iport2[acmag] = 0
  ac dec 100 1e8 1e10
  let v1 = v(plane_p) - v(plane_n)
  let v2 = v(outp) - v(outn)
  wrdata sparam_{$mode}_port1.dat v1 v2
  alter @iport1[acmag] = 0
  alter @iport2[acmag] = 1
  ac dec 100 1e8 1e10
  let v1 = v(plane_p) - v(plane_n)
  let v2 = v(outp) - v(outn)
  wrdata sparam_{$mode}_port2.dat v1 v2
  alter vpd dc=0
end
.endc
.end
