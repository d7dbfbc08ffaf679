.subckt chain A B
R1 A B
C1 A 0 1f
.ends
