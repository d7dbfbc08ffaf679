* Test input: the two MOS cells written finger by finger as the extraction writes them, without
* wiring or dummies. With these, the mos bench's drawn and finger-by-finger fT must agree.
.subckt nmos_f10_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=30 rfmode=1 pre_layout=0
.ends
.subckt nmos_f14_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=42 rfmode=1 pre_layout=0
.ends
