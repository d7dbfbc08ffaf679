* a netlist holding another block only
.subckt other A B
xr A B rppd_w6_l3p2
.ends
