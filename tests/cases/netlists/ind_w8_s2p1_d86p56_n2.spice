* reference netlist of schematics/ind_w8_s2p1_d86p56_n2.sch: xschem's netlist (make netlists) once each spiral's substrate became its third terminal SUB, its sch_path and sym_path lines dropped
.subckt ind_w8_s2p1_d86p56_n2 LA LB SUB
*.PININFO LA:B LB:B SUB:B
XL1 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=86.56e-6 nr_r=2 m=1
.ends
