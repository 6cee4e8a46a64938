* ----------------------------------------------------------------------------
* lna_pd.spice    Weak-inversion post-distortion pair
* ----------------------------------------------------------------------------
.subckt lna_pd outp outn xp xn vbpd vss

* ----------------------------------------------------------------------------
* Gate coupling and bias
* ----------------------------------------------------------------------------
* The coupling is a high-pass near 1 GHz on purpose. Its phase lead at
* 1.85 GHz offsets the lag of the x and output poles, so that the PD's IM3
* lines up with the main path's at both IM3 lines. The two sides' resistors
* meet at vbpd in antiphase, so vbpd is the network's differential AC
* ground; its capacitor in lna_bias holds the common mode. The shunt is
* the least MIM: the drawn core's outputs lag more than the schematic's,
* and full gate drive with a lower lead resistor gave the most lift.
XCp   gatep  outp   sky130_fd_pr__cap_mim_m3_1  w=11   l=11                  $ 0.25 pF coupling
XCn   gaten  outn   sky130_fd_pr__cap_mim_m3_1  w=11   l=11                  $ 0.25 pF coupling
XCsp  gatep  vss    sky130_fd_pr__cap_mim_m3_1  w=2    l=2                   $ least trim
XCsn  gaten  vss    sky130_fd_pr__cap_mim_m3_1  w=2    l=2                   $ least trim
XRbp  vbpd   gatep  vss  sky130_fd_pr__res_high_po  w=1.3  l=0.6             $ lead for both lines
XRbn  vbpd   gaten  vss  sky130_fd_pr__res_high_po  w=1.3  l=0.6             $ lead for both lines

* ----------------------------------------------------------------------------
* Post-distortion devices
* ----------------------------------------------------------------------------
* Four 5 um fingers at 1.3 uA each, 0.26 uA/um, weak inversion. The drains
* sit on x, 0.3 to 0.5 V above the replica's, and at L = 0.15 um that
* doubled M5's current against the finger ratio; at L = 0.3 um the excess
* is 16 %. The drains cross to the opposite x node, so that the cubic
* term opposes the main path's.
XM5p  xn  gatep  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.3  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74
XM5n  xp  gaten  vss  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.3  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74

.ends lna_pd
