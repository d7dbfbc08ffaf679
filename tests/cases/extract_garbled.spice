* a garbled schematic: no .subckt line
this is no netlist
R1 a b
