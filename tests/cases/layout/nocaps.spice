* No C lines at all
.subckt cell x vss
X1 x vss sky130_fd_pr__res_high_po w=1 l=1
.ends cell
