* two paths from A to B: 2 ohm and 3 + 3 ohm
.subckt parallel A B
R1 A B 2
R2 A mid 3
R3 mid B 3
.ends
