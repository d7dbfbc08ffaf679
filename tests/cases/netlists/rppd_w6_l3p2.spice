* reference netlist of schematics/rppd_w6_l3p2.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt rppd_w6_l3p2 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XR1 PLUS MINUS sub! rppd w=6e-6 l=3.2e-6 m=1 b=0
.ends
