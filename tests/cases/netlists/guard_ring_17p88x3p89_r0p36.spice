* reference netlist of schematics/guard_ring_17p88x3p89_r0p36.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt guard_ring_17p88x3p89_r0p36 VSS
*.PININFO VSS:B
.ends
