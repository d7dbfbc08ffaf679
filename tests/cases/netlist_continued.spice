* tests/cases: ports and parameters split over '+' continuation lines, with parameters after the ports
.subckt nmos_f10_w1p25_l0p13_m3 D G
+ S B w_um=1.25
XM1 D G S B sg13_lv_nmos w=12.5u l=0.13u
* a comment between a line and its continuation
+ ng=10 m=3 rfmode=1
.ends
