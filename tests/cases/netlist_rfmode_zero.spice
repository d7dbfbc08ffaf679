* tests/cases: rfmode written but 0 on one gain device, 1 on the other
.subckt pair DL DR G S B
XM1 DL G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=0
XM2 DR G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
.ends
