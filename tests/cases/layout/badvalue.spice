* A C line whose value is not a number
.subckt cell x vss
C1 x vss tenf
.ends cell
