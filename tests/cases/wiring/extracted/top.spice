* top, flat
.subckt top vss a b
C0 mid vss 7f
C1 mid a 0.5f
C2 a vss 2e-15
C3 xone_inner mid 1f
.ends
