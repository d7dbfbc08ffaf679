* reference netlist of schematics/rppd_w2_l38p42.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt rppd_w2_l38p42 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XR1 PLUS MINUS sub! rppd w=2e-6 l=38.42e-6 m=1 b=0
.ends
