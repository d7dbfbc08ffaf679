* three R in a chain from A to B, C to both ground names, a stub and a C across one net
.subckt chain A B
R1 A n1 1.5
R2 n1 n2 2.5k
R3 n2 B 4.0
R4 n2 stub 100
C1 A 0 1f
C2 n1 sub! 2.5f
C3 n2 0 4e-15
C4 stub 0 0.5fF
C5 A n2 7f
.ends
