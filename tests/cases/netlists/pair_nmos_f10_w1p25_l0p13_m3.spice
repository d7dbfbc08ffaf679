* reference netlist of schematics/pair_nmos_f10_w1p25_l0p13_m3.sch: xschem's netlist at 3e86b92 (make netlists), its sch_path and sym_path lines dropped
.subckt pair_nmos_f10_w1p25_l0p13_m3 DL DR G S B
*.PININFO DL:B DR:B G:I S:B B:B
XML DL G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
XMR DR G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD3 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD4 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends
