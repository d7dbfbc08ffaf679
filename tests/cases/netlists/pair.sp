* reference deck of benches/tb_pair.sch: xschem's netlist at 3e86b92 (make benches), its sch_path and sym_path lines dropped
**.subckt tb_pair
Xpair dl dr g 0 0 pair_nmos_f10_w1p25_l0p13_m3
VDL dl 0 DC {vdd}
VDR dr 0 DC {vdd}
VG g 0 DC 0
**** begin user architecture code

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep VG over the one point 0.8 V: a dc run gives wrdata a scale to write, where op gives none
dc VG 0.8 0.8 0.1
set wr_singlescale
set wr_vecnames
wrdata pair_dc.txt i(vdl) i(vdr)
.endc


**** end user architecture code
**.ends

* expanding   symbol:  pair_nmos_f10_w1p25_l0p13_m3.sym # of pins=5
.subckt pair_nmos_f10_w1p25_l0p13_m3 DL DR G S B
*.iopin DL
*.iopin DR
*.ipin G
*.iopin S
*.iopin B
XML DL G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
XMR DR G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD3 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD4 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends

.end
