* Known node sums for the capacitance script: x has 10f + 2.5f to vss,
* 4e-15 to out in both orders of its C lines, and 1.5f to in on a continued line.
.subckt cell in out x vss
X1 x gate in vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
C1 x vss 10f
C2 vss x 2.5e-15
C3 x out 3e-15
C4 out x 1f
C5 x in
+ 1.5f
C6 out vss 0.02p
.ends cell
