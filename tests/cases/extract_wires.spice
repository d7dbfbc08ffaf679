** two wires on Metal1, for the coupling tests
.subckt wires A B
.ends
