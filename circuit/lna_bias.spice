* ----------------------------------------------------------------------------
* lna_bias.spice    Reference mirrors, PD bias and enables
* ----------------------------------------------------------------------------
.subckt lna_bias ibias en pd_en vbcg vbcs vbcd vbpd vdd vss

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* Minimum static CMOS: en_b = not en, pd_off = not (en and pd_en).
XMinvp    en_b      en        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMinvn    en_b      en        vss       vss   sky130_fd_pr__nfet_01v8      w=1      l=0.15  nf=1
+ ad=0.29  as=0.29  pd=2.58  ps=2.58
XMnandpa  pd_off    en        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMnandpb  pd_off    pd_en     vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMnandna  pd_off    en        nand_mid  vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMnandnb  nand_mid  pd_en     vss       vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Reference and PMOS master
* ----------------------------------------------------------------------------
* 100 uA into ibias; a 1:1 copy feeds the PMOS master, whose copies feed
* every replica. L of 0.5 um keeps the mirror gates small, so that the
* bias settles in a few ns after en rises.
XMref     ibias     ibias     vss       vss   sky130_fd_pr__nfet_01v8      w=40     l=0.5   nf=8
+ ad=5.8  as=7.25  pd=42.32  ps=52.9
XMcopy    master    ibias     vss       vss   sky130_fd_pr__nfet_01v8      w=40     l=0.5   nf=8
+ ad=5.8  as=7.25  pd=42.32  ps=52.9
XMmaster  master    master    vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=30     l=0.5   nf=6
+ ad=4.35  as=5.8  pd=31.74  ps=42.32

* ----------------------------------------------------------------------------
* Replicas
* ----------------------------------------------------------------------------
* Each vb node is a diode-connected replica of its core device at 300 uA.
* The replica sits at Vds = Vgs while the core device sits higher, so the
* widths were set from simulation for the planned currents at tt.
* 300 uA copies: three times the master, so that each vb node slews its
* core gate coupling in under 15 ns.
XMpcg     vbcg      master    vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=90     l=0.5   nf=18
+ ad=13  as=14.5  pd=95.22  ps=105.8
* M1 replica, 1.8 mA in M1
XMrcg     vbcg      vbcg      vss       vss   sky130_fd_pr__nfet_01v8      w=25.2   l=0.15  nf=1
+ ad=7.31  as=7.31  pd=50.98  ps=50.98
XMpcs     vbcs      master    vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=90     l=0.5   nf=18
+ ad=13  as=14.5  pd=95.22  ps=105.8
* M2 replica, 3.6 mA in M2
XMrcs     vbcs      vbcs      vss       vss   sky130_fd_pr__nfet_01v8      w=11.6   l=0.15  nf=1
+ ad=3.36  as=3.36  pd=23.78  ps=23.78
XMpcd     vbcd      master    vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=90     l=0.5   nf=18
+ ad=13  as=14.5  pd=95.22  ps=105.8
* M4 replica, 3.5 mA in M4
XMrcd     vbcd      vbcd      vss       vss   sky130_fd_pr__nfet_01v8      w=18.6   l=0.15  nf=1
+ ad=5.39  as=5.39  pd=37.78  ps=37.78
* 0.5 pF filters the replica noise
XCcs      vbcs      vss       sky130_fd_pr__cap_mim_m3_1  w=16  l=16
XCcd      vbcd      vss       sky130_fd_pr__cap_mim_m3_1  w=16  l=16

* ----------------------------------------------------------------------------
* Post-distortion bias
* ----------------------------------------------------------------------------
* A constant 50 uA: the schematic sweep of the PD current at every corner
* and at -40 and 85 C put the best value within 30 % of one current, while
* an I/T^3 law missed it by a factor of two at the cold corners. The
* replica is twenty times M5's width at M5's density. The two PD sides'
* phase-lead networks meet at vbpd in antiphase, so the capacitor carries
* only common mode. It holds vbpd still at the tone spacing, where the
* outputs' even-order common mode would otherwise reach the PD gates and
* skew the PD's IM3 against the main path's; 50 uA charges it in 20 ns.
XMppd     vbpd      master    vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=15    l=0.5   nf=2
+ ad=2.17  as=4.35  pd=15.58  ps=31.16
* M5 replica, 5 uA in M5
XMrpd     vbpd      vbpd      vss       vss   sky130_fd_pr__nfet_01v8      w=400    l=0.15  nf=80
+ ad=58  as=59.4  pd=423.2  ps=433.8
XCpd      vbpd      vss       sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* en low shunts the reference, turns the mirrors off and pulls every vb
* node low; pd_off pulls vbpd low alone.
XMrefoff  ibias     en_b      vss       vss   sky130_fd_pr__nfet_01v8      w=4      l=0.15  nf=1
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
XMmoff    master    en        vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2      l=0.35  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcgoff   vbcg      en_b      vss       vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcsoff   vbcs      en_b      vss       vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMcdoff   vbcd      en_b      vss       vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMpdoff   vbpd      pd_off    vss       vss   sky130_fd_pr__nfet_01v8      w=2      l=0.15  nf=1
+ ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends lna_bias

