* ----------------------------------------------------------------------------
* lna_decap.spice    Damped on-chip supply decoupling
* ----------------------------------------------------------------------------
*
* Twelve units in parallel, each an n+ poly resistor in series with a MIM
* capacitor: 21.8 pF behind 10.3 ohm, close to sqrt(L/C) of the 2 nH
* bond-wire loop. Every capacitor is damped; undamped capacitance across
* the supply, MOS or MIM, would raise the resonance peak, not lower it.
* The damping is split over the units so that each resistor is long and
* its contacts, about 0.7 ohm in all and not in the model, stay small.
* Bottom plates (metal3) sit on vss. Area about 0.017 mm^2.
*
.subckt lna_decap vdd vss
*
* ---- Damping resistors -----------------------------------------------------
xres01  vdd      plate01  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres02  vdd      plate02  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres03  vdd      plate03  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres04  vdd      plate04  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres05  vdd      plate05  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres06  vdd      plate06  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres07  vdd      plate07  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres08  vdd      plate08  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres09  vdd      plate09  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres10  vdd      plate10  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres11  vdd      plate11  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
xres12  vdd      plate12  sky130_fd_pr__res_generic_po  w=12  l=30.7  $ 124 ohm, one twelfth
*
* ---- MIM capacitors --------------------------------------------------------
xcap01  plate01  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap02  plate02  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap03  plate03  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap04  plate04  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap05  plate05  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap06  plate06  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap07  plate07  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap08  plate08  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap09  plate09  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap10  plate10  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap11  plate11  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
xcap12  plate12  vss      sky130_fd_pr__cap_mim_m3_1    w=30  l=30    $ 1.82 pF, largest side
.ends lna_decap
