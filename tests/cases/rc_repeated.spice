.subckt chain A B
R1 A B 1.5
C1 A 0 1f
C1 A 0 1f
.ends
