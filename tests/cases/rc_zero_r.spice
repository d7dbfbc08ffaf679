.subckt chain A B
R1 A B 0
.ends
