.subckt chain A B
R1 A B 1.5
C1 A 0 1.2.3f
.ends
