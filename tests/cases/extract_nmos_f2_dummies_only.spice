** the two-finger NMOS cell's schematic without its device: only the dummies
.subckt nmos_f2_w1p25_l0p13_m1 D G S B
*.PININFO D:B G:I S:B B:B
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends
