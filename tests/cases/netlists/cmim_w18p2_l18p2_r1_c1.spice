* reference netlist of schematics/cmim_w18p2_l18p2_r1_c1.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt cmim_w18p2_l18p2_r1_c1 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XC1 PLUS MINUS cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends
