* ----------------------------------------------------------------------------
* lna_cs.spice    Cascoded common-source noise-cancelling pair
* ----------------------------------------------------------------------------
.subckt lna_cs inp inn yp yn vbcs vdd vss

* ----------------------------------------------------------------------------
* Input coupling and gate bias
* ----------------------------------------------------------------------------
* 1.8 pF is over ten times the gate; 2.5 kohm gives 5 ns.
XCcp  gatep  inp   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCcn  gaten  inn   sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XRbp  vbcs  gatep  vss  sky130_fd_pr__res_high_po  w=1  l=6.5
XRbn  vbcs  gaten  vss  sky130_fd_pr__res_high_po  w=1  l=6.5

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------
* gm2 = 36 mS at 3.6 mA, gm/Id near 10.
XM2p  midp  gatep  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=0.15  nf=20
+ ad=23.2  as=25.52  pd=165.8  ps=182.38
XM2n  midn  gaten  vss  vss  sky130_fd_pr__nfet_01v8  w=160  l=0.15  nf=20
+ ad=23.2  as=25.52  pd=165.8  ps=182.38

* ----------------------------------------------------------------------------
* Cascodes
* ----------------------------------------------------------------------------
* Isolates y from the large M2 drain; narrow to keep the y pole high. Ten
* fingers carry two M2 fingers' current each, as the replica's one does.
XM2cp  yp  casc  midp  vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=10
+ ad=11.6  as=13.92  pd=82.9  ps=99.48
XM2cn  yn  casc  midn  vss  sky130_fd_pr__nfet_01v8  w=80  l=0.15  nf=10
+ ad=11.6  as=13.92  pd=82.9  ps=99.48

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Two 254 ohm in parallel, 127 ohm, for the cancellation ratio.
XR2pa  vdd  yp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XR2pb  vdd  yp  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XR2na  vdd  yn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2
XR2nb  vdd  yn  vss  sky130_fd_pr__res_high_po  w=5.73  l=3.2

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Divider at 0.74 vdd draws 58 uA and keeps M2 out of triode at ss_cold.
XRct  vdd   casc  vss  sky130_fd_pr__res_high_po  w=1  l=23.6
XRcb  casc  vss   vss  sky130_fd_pr__res_high_po  w=1  l=69.4
XCc   casc  vss   sky130_fd_pr__cap_mim_m3_1  w=20  l=20

.ends lna_cs
