* a capacitor with no value
.subckt garbled vss a
C0 a vss
.ends
