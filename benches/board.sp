* ----------------------------------------------------------------------------
* board.sp    Board, package and mixer load around the LNA
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Board values
* ----------------------------------------------------------------------------
.param ls_board   = 25n
.param q_board    = 15
.param f_quality  = 2e9
.param l_bond     = 1n
.param r_bond     = {2*3.14159265*f_quality*l_bond/q_board}

* ----------------------------------------------------------------------------
* Balanced source, 100 ohm differential
* ----------------------------------------------------------------------------
* The ideal balun splits the differential EMF on node emf into two 50 ohm
* halves. The source resistors are noiseless for the noise figure.
.subckt balun_source emf plane_p plane_n
Ep   sourcep  0        emf  0   0.5
En   sourcen  0        emf  0  -0.5
Rsp  sourcep  plane_p  50  noisy=0
Rsn  sourcen  plane_n  50  noisy=0
.ends balun_source

* ----------------------------------------------------------------------------
* Bond wire, Q of 15 at 2 GHz
* ----------------------------------------------------------------------------
.subckt bond_wire a b
Lwire  a     mid  {l_bond}
Rwire  mid   b    {r_bond}
.ends bond_wire

* ----------------------------------------------------------------------------
* Input network, one side
* ----------------------------------------------------------------------------
* Ls carries the CG bias current to ground. Its loss sits in parallel, so
* that the 1 ohm DCR alone is in the bias path.
.subckt board_input plane pad vss
Cblock  plane  board  100p
Lsrc    board  dcr    {ls_board}
Rdcr    dcr    0      1
Rpar    board  0      {q_board*2*3.14159265*f_quality*ls_board}
Xbond   board  pad    bond_wire
Cpad    pad    vss    150f
.ends board_input

* ----------------------------------------------------------------------------
* Mixer switch pair held on, one output
* ----------------------------------------------------------------------------
.subckt mixer_load out vdd vss
XMa    mix  vdd  out  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74
XMb    mix  vdd  out  vss  sky130_fd_pr__nfet_01v8  w=20  l=0.15  nf=4
+ ad=2.9  as=4.35  pd=21.16  ps=31.74
XCmix  mix  vss  sky130_fd_pr__cap_mim_m3_1  w=15.8  l=15.8
.ends mixer_load

* ----------------------------------------------------------------------------
* Assembly
* ----------------------------------------------------------------------------
Xinp     plane_p    inp   vss  board_input
Xinn     plane_n    inn   vss  board_input
Xvdd     board_vdd  vdd        bond_wire
Xvss     vss        0          bond_wire
Ibias    board_vdd  ibias      100u
Ren      en_drive   en         1k
Rpd      pd_drive   pd_en      1k
Xmixp    outp  vdd  vss  mixer_load
Xmixn    outn  vdd  vss  mixer_load
