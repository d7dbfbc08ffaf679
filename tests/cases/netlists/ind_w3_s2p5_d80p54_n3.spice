* reference netlist of schematics/ind_w3_s2p5_d80p54_n3.sch: xschem's netlist (make netlists) once each spiral's substrate became its third terminal SUB, its sch_path and sym_path lines dropped
.subckt ind_w3_s2p5_d80p54_n3 LA LB SUB
*.PININFO LA:B LB:B SUB:B
XL1 LA LB SUB inductor2 w=3e-6 s=2.5e-6 d=80.54e-6 nr_r=3 m=1
.ends
