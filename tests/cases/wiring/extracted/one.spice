* one alone
.subckt one vss in out
C0 out vss 3f
C1 out in 0.5f
C2 inner out 1f
.ends
