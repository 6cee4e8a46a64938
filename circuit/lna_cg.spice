* ----------------------------------------------------------------------------
* lna_cg.spice    Common-gate input pair matched to 50 ohm
* ----------------------------------------------------------------------------
.subckt lna_cg inp inn xp xn vbcg vdd vss

* ----------------------------------------------------------------------------
* Input devices
* ----------------------------------------------------------------------------
* gm + gmb of 23.5 mS at 1.8 mA sets the match near 43 ohm. Narrow enough
* to keep its drain off the x pole.
XM1p  xp  gate  inp  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=12
+ ad=13.92  as=16.24  pd=99.48  ps=116.06
XM1n  xn  gate  inn  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.15  nf=12
+ ad=13.92  as=16.24  pd=99.48  ps=116.06

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* 324 ohm sets gm1 R1 near 7.6. The drawn x node carries some 60 fF of
* wiring, so the CG path gives up 1.7 dB of gain for a fifth more x pole.
XR1p  vdd  xp  vss  sky130_fd_pr__res_high_po  w=5.73  l=4.6
XR1n  vdd  xn  vss  sky130_fd_pr__res_high_po  w=5.73  l=4.6

* ----------------------------------------------------------------------------
* Gate bias and decoupling
* ----------------------------------------------------------------------------
* 0.8 kohm with 3.6 pF settles in 3 ns; the gate is an AC ground for both sides.
XRg   vbcg  gate  vss  sky130_fd_pr__res_high_po  w=1  l=1.3
XCg1  gate  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCg2  gate  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends lna_cg
