* reference netlist of schematics/ind_w4_s2p1_d94_n4.sch: xschem's netlist (make netlists) once each spiral's substrate became its third terminal SUB, its sch_path and sym_path lines dropped
.subckt ind_w4_s2p1_d94_n4 LA LB SUB
*.PININFO LA:B LB:B SUB:B
XL1 LA LB SUB inductor2 w=4e-6 s=2.1e-6 d=94e-6 nr_r=4 m=1
.ends
