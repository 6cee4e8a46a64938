* ----------------------------------------------------------------------------
* lna_pd.spice    Weak-inversion post-distortion pair
* ----------------------------------------------------------------------------
.subckt lna_pd outp outn xp xn vbpd vss

* ----------------------------------------------------------------------------
* Gate coupling and bias
* ----------------------------------------------------------------------------
* The coupling is a high-pass near 1 GHz on purpose. Its phase lead at 1.85 GHz
* offsets the lag of the x and output poles, so that the PD's IM3 lines up
* with the main path's. The two sides' 600 ohm meet at vbpd in antiphase,
* so vbpd is the network's differential AC ground; its capacitor in
* lna_bias holds the common mode. The 41 fF shunt trims the gate drive to
* about 0.8, which sets g3a at 5 uA.
XCp   outp  gatep  sky130_fd_pr__cap_mim_m3_1  w=11   l=11
XCn   outn  gaten  sky130_fd_pr__cap_mim_m3_1  w=11   l=11
XCsp  gatep vss    sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5
XCsn  gaten vss    sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5
XRbp  vbpd  gatep  vss  sky130_fd_pr__res_high_po  w=1  l=0.7
XRbn  vbpd  gaten  vss  sky130_fd_pr__res_high_po  w=1  l=0.7

* ----------------------------------------------------------------------------
* Post-distortion devices
* ----------------------------------------------------------------------------
* 5 uA in 20 um is 0.25 uA/um, weak inversion. The drains cross to the
* opposite x node, so that the cubic term opposes the main path's.
XM5p  xn  gatep  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74
XM5n  xp  gaten  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74

.ends lna_pd
