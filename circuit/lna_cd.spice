* ----------------------------------------------------------------------------
* lna_cd.spice    Common-drain output combiner
* ----------------------------------------------------------------------------
.subckt lna_cd xp xn yp yn outp outn neutralp neutraln vbcd vdd vss

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Low-Vt in an isolated p-well, body on source, so that a is near 0.9 and
* gm3' stays above 25 mS. Narrow, because its gate loads x.
XM3p  vdd  gate3p  outp  outp  sky130_fd_pr__nfet_01v8_lvt  w=96  l=0.15  nf=12
+ ad=13.92  as=16.24  pd=99.48  ps=116.06
XM3n  vdd  gate3n  outn  outn  sky130_fd_pr__nfet_01v8_lvt  w=96  l=0.15  nf=12
+ ad=13.92  as=16.24  pd=99.48  ps=116.06

* ----------------------------------------------------------------------------
* Follower gate coupling and bias
* ----------------------------------------------------------------------------
* The follower gate is AC-coupled from x and held at 0.8 vdd, so that the
* output level no longer follows the R1 drop and stays above 0.5 V at ss_cold.
* 0.8 pF is ten times the bootstrapped gate; 4 kohm gives 3 ns.
XCxp   gate3p  xp      sky130_fd_pr__cap_mim_m3_1  w=20  l=20
XCxn   gate3n  xn      sky130_fd_pr__cap_mim_m3_1  w=20  l=20
XRxp   level   gate3p  vss  sky130_fd_pr__res_high_po  w=1  l=11.1
XRxn   level   gate3n  vss  sky130_fd_pr__res_high_po  w=1  l=11.1
XRlt   vdd     level   vss  sky130_fd_pr__res_high_po  w=1  l=16.8
XRlb   level   vss     vss  sky130_fd_pr__res_high_po  w=1  l=73.1
XClev  level   vss     sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* gm4 near gm3' sets the y path weight at the output.
XM4p  outp  gate4p  vss  vss  sky130_fd_pr__nfet_01v8  w=200  l=0.15  nf=20
+ ad=29.0  as=31.9  pd=205.8  ps=226.38
XM4n  outn  gate4n  vss  vss  sky130_fd_pr__nfet_01v8  w=200  l=0.15  nf=20
+ ad=29.0  as=31.9  pd=205.8  ps=226.38

* ----------------------------------------------------------------------------
* Sink gate coupling and bias
* ----------------------------------------------------------------------------
* 1.8 pF is over ten times the gate; 2.5 kohm gives 5 ns.
XCyp  gate4p  yp     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XCyn  gate4n  yn     sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XRbp  vbcd   gate4p  vss  sky130_fd_pr__res_high_po  w=1  l=6.5
XRbn  vbcd   gate4n  vss  sky130_fd_pr__res_high_po  w=1  l=6.5

* ----------------------------------------------------------------------------
* Neutralisation
* ----------------------------------------------------------------------------
* The sink gate and drain swing in antiphase, so Cgd4 loads y four times
* over. A cross-coupled 320 fF from each gate to the other output cancels
* that Miller charge and then some: the surplus is a small positive
* feedback that peaks the gain near 2.5 GHz against the x and y poles.
* The far plates are ports of their own, joined to the outputs in lna_core,
* so that the loop bench can break this loop between the blocks.
XCnp  gate4p  neutraln  sky130_fd_pr__cap_mim_m3_1  w=12.5  l=12.5
XCnn  gate4n  neutralp  sky130_fd_pr__cap_mim_m3_1  w=12.5  l=12.5

.ends lna_cd
