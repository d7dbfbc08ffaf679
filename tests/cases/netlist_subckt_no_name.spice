* tests/cases: a .subckt line with nothing after it
.subckt
XM1 D G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
.ends
