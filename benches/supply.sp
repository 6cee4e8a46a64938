supply.sp    On-chip supply impedance of lna_decap
* ----------------------------------------------------------------------------
* supply.sp    On-chip supply impedance of lna_decap
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Models and blocks
* ----------------------------------------------------------------------------
* Standalone runs use these lines. The sign-off tool replaces the models and
* leaf blocks with its corner's and sets vdd and the temperature.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/lna_decap.spice
.param vdd=1.8
*
* The board supply is an AC short; vdd and vss reach the chip through one
* bond wire each. A 1 A AC current between on-chip vdd and vss makes the
* voltage across them read directly as impedance in ohm. No core
* capacitance is added. Standalone runs use the default 27 C.
*
* ---- Bond wires ------------------------------------------------------------
.param pi              = 3.14159265
.param bond_inductance = 1n
.param bond_quality    = 15
.param quality_freq    = 2g
.param bond_resistance = {2*pi*quality_freq*bond_inductance/bond_quality}  $ w L / Q
*
* ---- Circuit ---------------------------------------------------------------
vsupply    vdd_board  0          dc {vdd}           $ board supply
lbond_vdd  vdd_board  vdd_wire   {bond_inductance}  $ vdd bond wire
rbond_vdd  vdd_wire   vdd_chip   {bond_resistance}  $ vdd bond wire loss
rbond_vss  vss_chip   vss_wire   {bond_resistance}  $ vss bond wire loss
lbond_vss  vss_wire   0          {bond_inductance}  $ vss bond wire
xdecap     vdd_chip   vss_chip   lna_decap          $ block under test
iinject    vss_chip   vdd_chip   dc 0 ac 1          $ 1 A probe current
*
* ---- Analysis --------------------------------------------------------------
.control
set num_threads=1
op
let decap_current = 1e6*abs(i(vsupply))
echo "decap_dc_current_ua = $&decap_current"
ac dec 100 0.1g 10g
let zsupply = mag(v(vdd_chip) - v(vss_chip))
meas ac peak_impedance  max    zsupply from=0.1g to=10g
meas ac peak_frequency  max_at zsupply from=0.1g to=10g
meas ac impedance_1g8   find   zsupply at=1.8g
echo "zsupply_max_ohm = $&peak_impedance"
echo "zsupply_peak_hz = $&peak_frequency"
echo "zsupply_at_1g8_ohm = $&impedance_1g8"
.endc
.end
