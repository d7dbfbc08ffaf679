* reference deck of benches/tb_ind.sch: xschem's netlist (make benches) once each spiral's substrate became its third terminal SUB, its sch_path and sym_path lines dropped
**.subckt tb_ind
XLG la_lg 0 0 ind_w6_s2p1_d43p7_n2
VLG la_lg 0 DC 0 AC 1
XLINT la_lint 0 0 ind_w8_s2p1_d72p08_n2
VLINT la_lint 0 DC 0 AC 1
XLD la_ld 0 0 ind_w8_s2p1_d86p56_n2
VLD la_ld 0 DC 0 AC 1
XCHOKE la_choke 0 0 ind_w4_s2p1_d94_n4
VCHOKE la_choke 0 DC 0 AC 1
XHALF la_half 0 0 ind_w4_s2p1_d36p34_n2
VHALF la_half 0 DC 0 AC 1
XLDEND la_ldend 0 0 ind_w6_s2p1_d49p04_n2
VLDEND la_ldend 0 DC 0 AC 1
XHALFCHOKE la_half_choke 0 0 ind_w3_s2p5_d80p54_n3
VHALFCHOKE la_half_choke 0 DC 0 AC 1
**** begin user architecture code

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep 1 to 100 GHz in 1 GHz steps: 1, 5, 10 and 20 GHz are sweep points
ac lin 100 1g 100g
set wr_singlescale
set wr_vecnames
wrdata ind_ac.txt i(vlg) i(vlint) i(vld) i(vchoke) i(vhalf) i(vldend) i(vhalfchoke)
.endc


**** end user architecture code
**.ends

* expanding   symbol:  ind_w6_s2p1_d43p7_n2.sym # of pins=3
.subckt ind_w6_s2p1_d43p7_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=6e-6 s=2.1e-6 d=43.7e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w8_s2p1_d72p08_n2.sym # of pins=3
.subckt ind_w8_s2p1_d72p08_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=72.08e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w8_s2p1_d86p56_n2.sym # of pins=3
.subckt ind_w8_s2p1_d86p56_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=86.56e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w4_s2p1_d94_n4.sym # of pins=3
.subckt ind_w4_s2p1_d94_n4 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=4e-6 s=2.1e-6 d=94e-6 nr_r=4 m=1
.ends


* expanding   symbol:  ind_w4_s2p1_d36p34_n2.sym # of pins=3
.subckt ind_w4_s2p1_d36p34_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=4e-6 s=2.1e-6 d=36.34e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w6_s2p1_d49p04_n2.sym # of pins=3
.subckt ind_w6_s2p1_d49p04_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=6e-6 s=2.1e-6 d=49.04e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w3_s2p5_d80p54_n3.sym # of pins=3
.subckt ind_w3_s2p5_d80p54_n3 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=3e-6 s=2.5e-6 d=80.54e-6 nr_r=3 m=1
.ends

.end
