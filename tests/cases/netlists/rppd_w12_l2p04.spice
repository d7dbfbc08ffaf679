* reference netlist of schematics/rppd_w12_l2p04.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt rppd_w12_l2p04 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XR1 PLUS MINUS sub! rppd w=12e-6 l=2.04e-6 m=1 b=0
.ends
