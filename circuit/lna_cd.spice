* ----------------------------------------------------------------------------
* lna_cd.spice    Common-drain output combiner
* ----------------------------------------------------------------------------
.subckt lna_cd xp xn yp yn outp outn neutralp neutraln vbcd vdd vss

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Low-Vt in an isolated p-well, body on source, so that a is near 0.9.
* 24 fingers lift gm3' and the output pole against the drawn output's
* stripes and p-wells. Cgs3 is bootstrapped from the output, which gains
* more than x, so the wider gate peaks x a little.
XM3p  vdd  gate3p  outp  outp  sky130_fd_pr__nfet_01v8_lvt  w=192  l=0.15  nf=24
+ ad=27.84  as=30.16  pd=198.96  ps=215.54
XM3n  vdd  gate3n  outn  outn  sky130_fd_pr__nfet_01v8_lvt  w=192  l=0.15  nf=24
+ ad=27.84  as=30.16  pd=198.96  ps=215.54

* ----------------------------------------------------------------------------
* Follower gate coupling and bias
* ----------------------------------------------------------------------------
* The follower gate is AC-coupled from x and held at 0.8 vdd, so that the
* output level no longer follows the R1 drop and stays above 0.5 V at ss_cold.
* 1.07 pF keeps the drive of the wider gate near 0.9; 4 kohm gives 4 ns.
* The bottom plates are on the gate side, so x carries no plate of its own.
XCxp   xp      gate3p  sky130_fd_pr__cap_mim_m3_1  w=23  l=23
XCxn   xn      gate3n  sky130_fd_pr__cap_mim_m3_1  w=23  l=23
XRxp   level   gate3p  vss  sky130_fd_pr__res_high_po  w=1  l=11.1
XRxn   level   gate3n  vss  sky130_fd_pr__res_high_po  w=1  l=11.1
* The divider is four times wider than the replica's copy, because x's
* fall at enable drags the level through both Cx, and at 1.2 kohm the level
* settles in 5 ns where at 4.6 kohm it took 80 ns. It draws 0.2 mA.
XRlt   vdd     level   vss  sky130_fd_pr__res_high_po  w=4  l=16.8
XRlb   level   vss     vss  sky130_fd_pr__res_high_po  w=4  l=73.1
XClev  level   vss     sky130_fd_pr__cap_mim_m3_1  w=20  l=20

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* gm4 near gm3' sets the y path weight at the output. 26 fingers carry
* 30 % more current than 20 did, for the follower's output pole. The bias
* replica copies two fingers, so the current follows the count.
XM4p  outp  gate4p  vss  vss  sky130_fd_pr__nfet_01v8  w=260  l=0.15  nf=26
+ ad=37.7  as=40.6  pd=267.54  ps=288.12
XM4n  outn  gate4n  vss  vss  sky130_fd_pr__nfet_01v8  w=260  l=0.15  nf=26
+ ad=37.7  as=40.6  pd=267.54  ps=288.12

* ----------------------------------------------------------------------------
* Sink gate coupling and bias
* ----------------------------------------------------------------------------
* 2.6 pF keeps the divider onto the sink gate above 0.9 at 2.5 GHz, where
* the neutralised gate load rises. 1.2 kohm gives 3 ns: with 2.5 kohm the
* sink current was still rising at the end of the function bench at ss.
* Bottom plates on the sink gates, which are loaded far more than y.
XCyp  yp     gate4p  sky130_fd_pr__cap_mim_m3_1  w=36  l=36
XCyn  yn     gate4n  sky130_fd_pr__cap_mim_m3_1  w=36  l=36
XRbp  vbcd   gate4p  vss  sky130_fd_pr__res_high_po  w=1  l=3.2
XRbn  vbcd   gate4n  vss  sky130_fd_pr__res_high_po  w=1  l=3.2

* ----------------------------------------------------------------------------
* Neutralisation
* ----------------------------------------------------------------------------
* The sink gate and drain swing in antiphase, so Cgd4 loads y four times
* over. A cross-coupled 400 fF from each gate to the other output cancels
* that Miller charge and then some: the surplus is a small positive
* feedback that peaks the gain near 2.5 GHz against the x and y poles.
* It also holds the least gain at ff_hot. Once the drawn signal wires were
* short, 470 fF peaked ff_high_1v98_cold by 2.2 dB at 2.5 GHz.
* The far plates are ports of their own, joined to the outputs in lna_core,
* so that the loop bench can break this loop between the blocks.
XCnp  gate4p  neutraln  sky130_fd_pr__cap_mim_m3_1  w=14  l=14
XCnn  gate4n  neutralp  sky130_fd_pr__cap_mim_m3_1  w=14  l=14

.ends lna_cd
