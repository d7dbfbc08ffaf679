* tests/cases: rfmode written but 0 on one gain device, 1 on the other
.subckt pair D1 D2 G S B
XM1 D1 G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=0
XM2 D2 G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
.ends
