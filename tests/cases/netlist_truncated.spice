* tests/cases: a netlist cut off mid-line, no .ends
.subckt nmos_f10_w1p25_l0p13_m3 D G S B
XM1 D G S B sg13_lv_n
