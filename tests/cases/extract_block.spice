** schematic of the small block for the extraction tests: a half-section spiral, the C_C cmim and an rppd in series
.subckt extract_block A B C D
*.PININFO A:B B:B C:B D:B
x1 A B sub! ind_w4_s2p1_d36p34_n2
x2 B C cmim_w18p2_l18p2_r1_c1
x3 C D rppd_w6_l3p2
.ends

.subckt ind_w4_s2p1_d36p34_n2 LA LB SUB
*.PININFO LA:B LB:B SUB:B
XL1 LA LB SUB inductor2 w=4e-6 s=2.1e-6 d=36.34e-6 nr_r=2 m=1
.ends

.subckt cmim_w18p2_l18p2_r1_c1 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XC1 PLUS MINUS cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends

.subckt rppd_w6_l3p2 PLUS MINUS
*.PININFO PLUS:B MINUS:B
XR1 PLUS MINUS sub! rppd w=6e-6 l=3.2e-6 m=1 b=0
.ends
