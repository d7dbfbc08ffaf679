* the chain with its ports the other way round: the net takes the name of B, its first port
.subckt chain B A
R1 A n1 1.5
R2 n1 n2 2.5k
R3 n2 B 4.0
C1 A 0 1f
.ends
