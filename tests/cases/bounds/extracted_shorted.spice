* small own extraction for the bounds tests at the grounded bound: a spiral's substrate line, its mark
.subckt small A B
.param extract_digest=123456789012345
* substrate: oxide C straight to the substrate, its top at ground (--sub-short)
R0 A n1 0.5
R1 n1 B 0.25
C0 n1 0 1e-15
.ends
