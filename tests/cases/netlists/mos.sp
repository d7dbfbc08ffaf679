* reference deck of benches/tb_mos.sch: xschem's netlist at 3e86b92 (make benches), its sch_path and sym_path lines dropped
**.subckt tb_mos
Xf10 d10 g10 0 0 nmos_f10_w1p25_l0p13_m3
VDf10 d10 0 DC {vdd}
VGf10 g10 0 DC {vgs_v} AC 1
XB10 db10 gb10 0 0 sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
VDb10 db10 0 DC {vdd}
VGb10 gb10 0 DC {vgs_v} AC 1
VDw10 dw10 0 DC {vdd}
VGw10 gw10 0 DC {vgs_v} AC 1
Xf14 d14 g14 0 0 nmos_f14_w1p25_l0p13_m3
VDf14 d14 0 DC {vdd}
VGf14 g14 0 DC {vgs_v} AC 1
XB14 db14 gb14 0 0 sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
VDb14 db14 0 DC {vdd}
VGb14 gb14 0 DC {vgs_v} AC 1
VDw14 dw14 0 DC {vdd}
VGw14 gw14 0 DC {vgs_v} AC 1
**** begin user architecture code

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param vgs_v=0.8
* write the finger-by-finger devices here: no kit symbol emits pre_layout=0
* m on one ng=1 device gives the same currents as that many parallel devices (scratch run, typical)
XW10 dw10 gw10 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1 m=30 rfmode=1 pre_layout=0
XW14 dw14 gw14 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1 m=42 rfmode=1 pre_layout=0
.control
set num_threads=1
* sweep 40 points a decade from 100 MHz to 1 THz: |h21| starts in the hundreds, fT of 40 to 70 GHz
* lies well inside, and 6 % steps keep the log-log interpolation of a 1/f slope within 0.1 %
ac dec 40 100meg 1t
* write to a bare file name: the control language has no getenv, an unset $NAME in a name becomes
* empty (/mos_ac.txt), and signoff runs ngspice in the run's folder, the post's $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata mos_ac.txt i(vdf10) i(vgf10) i(vdb10) i(vgb10) i(vdw10) i(vgw10) i(vdf14) i(vgf14) i(vdb14) i(vgb14) i(vdw14) i(vgw14)
.endc


**** end user architecture code
**.ends

* expanding   symbol:  nmos_f10_w1p25_l0p13_m3.sym # of pins=4
.subckt nmos_f10_w1p25_l0p13_m3 D G S B
*.iopin D
*.ipin G
*.iopin S
*.iopin B
XM1 D G S B sg13_lv_nmos w=12.5u l=0.13u ng=10 m=3 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends


* expanding   symbol:  nmos_f14_w1p25_l0p13_m3.sym # of pins=4
.subckt nmos_f14_w1p25_l0p13_m3 D G S B
*.iopin D
*.ipin G
*.iopin S
*.iopin B
XM1 D G S B sg13_lv_nmos w=17.5u l=0.13u ng=14 m=3 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends

.end
