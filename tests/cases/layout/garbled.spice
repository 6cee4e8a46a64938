* A C line without its value
.subckt cell x vss
C1 x vss 10f
C2 x vss
.ends cell
