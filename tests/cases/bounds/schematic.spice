* small schematic for the bounds tests: no digest card
.subckt small A B
R0 A B 0.75
.ends
