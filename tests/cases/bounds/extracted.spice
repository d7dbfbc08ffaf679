* small own extraction for the bounds tests: one wire R and a C, with its digest card
.subckt small A B
.param extract_digest=123456789012345
R0 A n1 0.5
R1 n1 B 0.25
C0 n1 0 1e-15
.ends
