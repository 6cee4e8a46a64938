* ----------------------------------------------------------------------------
* lna_bias.spice    Reference mirrors, PD bias law and enables
* ----------------------------------------------------------------------------
.subckt lna_bias ibias en pd_en vbcg vbcs vbcd vbpd vdd vss

* ----------------------------------------------------------------------------
* Enables
* ----------------------------------------------------------------------------
* Minimum static CMOS: en_b = not en, pd_off = not (en and pd_en),
* pd_on = not pd_off.
XMinvp    en_b        en          vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMinvn    en_b        en          vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29   as=0.29   pd=2.58    ps=2.58
XMnandpa  pd_off      en          vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMnandpb  pd_off      pd_en       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMnandna  pd_off      en          nand_mid  vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMnandnb  nand_mid    pd_en       vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMpdinvp  pd_on       pd_off      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMpdinvn  pd_on       pd_off      vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=0.15  nf=1
+ ad=0.29   as=0.29   pd=2.58    ps=2.58

* ----------------------------------------------------------------------------
* Reference and PMOS master
* ----------------------------------------------------------------------------
* 100 uA into ibias; a 1:1 copy feeds the PMOS master. Each 5 um master
* finger carries 16.7 uA, so every copy below is a whole number of them.
* The copies sit up to 0.35 V above the master's Vsd and deliver 16 % more
* than their finger count at tt. L of 0.5 um keeps the mirror gates small.
* At L = 1 um the copies tracked the supply better, but the enable settled
* 10 ns later and the function bench's spur row failed at ss_cold.
XMref     ibias       ibias       vss       vss   sky130_fd_pr__nfet_01v8      w=40    l=0.5   nf=8
+ ad=5.8    as=7.25   pd=42.32   ps=52.9
XMcopy    master      ibias       vss       vss   sky130_fd_pr__nfet_01v8      w=40    l=0.5   nf=8
+ ad=5.8    as=7.25   pd=42.32   ps=52.9
XMmaster  master      master      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=30    l=0.5   nf=6
+ ad=4.35   as=5.8    pd=31.74   ps=42.32

* ----------------------------------------------------------------------------
* Gate level copies
* ----------------------------------------------------------------------------
* The same dividers as the cascode gate in lna_cs (0.746 vdd) and the
* follower gate in lna_cd (0.813 vdd), so that each replica stack sees
* its core device's drain voltage at every supply.
XRct      vdd         casc_copy   vss  sky130_fd_pr__res_high_po  w=1  l=23.6        $ as in lna_cs
XRcb      casc_copy   vss         vss  sky130_fd_pr__res_high_po  w=1  l=69.4        $ as in lna_cs
XRlt      vdd         level_copy  vss  sky130_fd_pr__res_high_po  w=1  l=16.8        $ as in lna_cd
XRlb      level_copy  vss         vss  sky130_fd_pr__res_high_po  w=1  l=73.1        $ as in lna_cd
XCcasc    casc_copy   vss         sky130_fd_pr__cap_mim_m3_1  w=10  l=10           $ 0.2 pF, 3 ns
XClevel   level_copy  vss         sky130_fd_pr__cap_mim_m3_1  w=10  l=10           $ 0.2 pF, 3 ns

* ----------------------------------------------------------------------------
* CG replica
* ----------------------------------------------------------------------------
* Two of M1's twelve 8 um fingers, diode-connected, at twelve master
* fingers: 1.86 mA in M1 at tt. The replica sits at Vds = Vgs, 0.77 V
* against M1's 0.9 to 1.1 V, so M1 carries a third more per finger than
* the replica. M1 sets only the match and the CG gain, which tolerate it.
XMpcg     vbcg        master      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=60    l=0.5   nf=12
+ ad=8.7    as=10.15  pd=63.48   ps=74.06
XMrcg     vbcg        vbcg        vss       vss   sky130_fd_pr__nfet_01v8      w=16    l=0.15  nf=2
+ ad=2.32   as=4.64   pd=16.58   ps=33.16

* ----------------------------------------------------------------------------
* CS replica
* ----------------------------------------------------------------------------
* Two of M2's twenty 8 um fingers under one 8 um cascode finger, at
* eighteen master fingers (300 uA): 3.6 mA in M2. The cascode replica's
* gate is on the cascode copy, so the replica's drain sits at M2's.
XMpcs     vbcs        master      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=90    l=0.5   nf=18
+ ad=13     as=14.5   pd=95.22   ps=105.8
XMccs     vbcs        casc_copy   tapcs     vss   sky130_fd_pr__nfet_01v8      w=8     l=0.15  nf=1
+ ad=2.32   as=2.32   pd=16.58   ps=16.58
XMrcs     tapcs       vbcs        vss       vss   sky130_fd_pr__nfet_01v8      w=16    l=0.15  nf=2
+ ad=2.32   as=4.64   pd=16.58   ps=33.16
XCcs      vbcs        vss         sky130_fd_pr__cap_mim_m3_1  w=16  l=16           $ replica noise filter

* ----------------------------------------------------------------------------
* CD replica
* ----------------------------------------------------------------------------
* Two of M4's twenty-six 10 um fingers under one 8 um finger of the
* follower (low Vt, body on source), at seventeen master fingers (283 uA):
* 4.3 mA in M4 at tt. The follower replica's gate is on the level copy, so the
* replica's drain follows the output level. Above 1.8 V the output rises
* past vbcd and the follower replica enters triode, which leaves the
* replica's drain up to 0.15 V under the output.
XMpcd     vbcd        master      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=85    l=0.5   nf=17
+ ad=13.05  as=13.05  pd=95.22   ps=95.22
XMccd     vbcd        level_copy  tapcd     tapcd sky130_fd_pr__nfet_01v8_lvt  w=8     l=0.15  nf=1
+ ad=2.32   as=2.32   pd=16.58   ps=16.58
XMrcd     tapcd       vbcd        vss       vss   sky130_fd_pr__nfet_01v8      w=20    l=0.15  nf=2
+ ad=2.9    as=5.8    pd=20.58   ps=41.16
XCcd      vbcd        vss         sky130_fd_pr__cap_mim_m3_1  w=16  l=16           $ replica noise filter

* ----------------------------------------------------------------------------
* PD bias law
* ----------------------------------------------------------------------------
* PTAT cell: the 1:4 pair's gate-source difference, about n Ut ln 4,
* across a res_high_po of the R1 type sets I = n Ut ln 4 / Rptat, 8.8 uA
* at tt. The PD's third-order term then scales as I / (n Ut)^3, and its
* weight at the output as R1, so the cancelling current rises with
* temperature and falls with the load resistors.
XMpa      ptat_n      ptat_p      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     nf=1
+ ad=1.16   as=1.16   pd=8.58    ps=8.58
XMpb      ptat_p      ptat_p      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=4     l=1     nf=1
+ ad=1.16   as=1.16   pd=8.58    ps=8.58
XMna      ptat_n      ptat_n      vss       vss   sky130_fd_pr__nfet_01v8      w=10    l=0.5   nf=2
+ ad=1.45   as=2.9    pd=10.58   ps=21.16
XMnb      ptat_p      ptat_n      ptat_r    vss   sky130_fd_pr__nfet_01v8      w=40    l=0.5   nf=8
+ ad=5.8    as=7.25   pd=42.32   ps=52.9
XRptat    ptat_r      vss         vss  sky130_fd_pr__res_high_po  w=1  l=19.2        $ sets 5.3 uA in M5

* Start-up. While ptat_n is low, the long PMOS holds start_gate high and
* the start device draws ptat_p down; once the cell runs, ptat_n pulls
* start_gate to vss and the start device carries no current.
XMsup     start_gate  vss         vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=8     nf=1
+ ad=0.12   as=0.12   pd=1.42    ps=1.42
XMsdn     start_gate  ptat_n      vss       vss   sky130_fd_pr__nfet_01v8_lvt  w=4     l=0.5   nf=1
+ ad=1.16   as=1.16   pd=8.58    ps=8.58
XMstart   ptat_p      start_gate  vss       vss   sky130_fd_pr__nfet_01v8      w=1     l=1     nf=1
+ ad=0.29   as=0.29   pd=2.58    ps=2.58

* PD replica: five copies of the PTAT current, 46 uA at tt, into forty of
* M5's 5 um fingers (L = 0.3 um); M5's four fingers carry a tenth of it,
* and 16 % more from their higher drain voltage. The capacitor holds vbpd
* still at the tone spacing: the two PD sides' coupling networks meet at
* vbpd in antiphase, so it carries only the outputs' common mode.
XMppd     vbpd        ptat_p      vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=20    l=1     nf=5
+ ad=3.48   as=3.48   pd=25.74   ps=25.74
XMrpd     vbpd        vbpd        vss       vss   sky130_fd_pr__nfet_01v8      w=200   l=0.3   nf=40
+ ad=29     as=30.45  pd=211.6   ps=222.18
XCpd      vbpd        vss         sky130_fd_pr__cap_mim_m3_1  w=30  l=30           $ 1.8 pF common mode

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------
* en low shunts the reference, turns the mirrors off and pulls every vb
* node low; pd_off stops the PTAT cell and its start-up and pulls vbpd low.
XMrefoff  ibias       en_b        vss       vss   sky130_fd_pr__nfet_01v8      w=4     l=0.15  nf=1
+ ad=1.16   as=1.16   pd=8.58    ps=8.58
XMmoff    master      en          vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMcgoff   vbcg        en_b        vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMcsoff   vbcs        en_b        vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMcdoff   vbcd        en_b        vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMpdoff   vbpd        pd_off      vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMptoff   ptat_p      pd_on       vdd       vdd   sky130_fd_pr__pfet_01v8_lvt  w=2     l=0.35  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMntoff   ptat_n      pd_off      vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58
XMstoff   start_gate  pd_off      vss       vss   sky130_fd_pr__nfet_01v8      w=2     l=0.15  nf=1
+ ad=0.58   as=0.58   pd=4.58    ps=4.58

.ends lna_bias
