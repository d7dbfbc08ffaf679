* A and B on R elements that do not meet
.subckt apart A B
R1 A n1 1
R2 B n2 1
.ends
