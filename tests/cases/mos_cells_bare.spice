* Test input: the two MOS cells written as their bare kit devices, dummies left out (their currents
* flow in no source of the bench). With these, the mos bench's drawn and bare fT must agree.
.subckt nmos_f10_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
.ends
.subckt nmos_f14_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
.ends
