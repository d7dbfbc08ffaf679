* tests/cases: the gain device without rfmode (design review finding L1); the dummies are exempt
.subckt nmos_f10_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends
