* reference netlist of schematics/nmos_f14_w1p25_l0p13_m3.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt nmos_f14_w1p25_l0p13_m3 D G S B
*.PININFO D:B G:I S:B B:B
XM1 D G S B sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends
