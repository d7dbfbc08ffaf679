* reference netlist of schematics/ind_w3_s2p5_d80p54_n3.sch: xschem's netlist (make netlists on 1ea4ede with the cell added), its sch_path and sym_path lines dropped
.subckt ind_w3_s2p5_d80p54_n3 LA LB
*.PININFO LA:B LB:B
XL1 LA LB sub! inductor2 w=3e-6 s=2.5e-6 d=80.54e-6 nr_r=3 m=1
.ends
