* two alone
.subckt two vss in out
C0 in vss 0.001p
.ends
