* a source shorts two nets: no R and C sum may pass over it
.subckt chain A B
R1 A n1 1.5
V1 n1 B 0
.ends
