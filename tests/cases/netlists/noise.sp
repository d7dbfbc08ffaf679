* reference deck of benches/tb_noise.sch: xschem's netlist (make benches) with the right-hand spirals' leads in the layout's order, its sch_path and sym_path lines dropped
**.subckt tb_noise
Xdut in out vdd 0 ibias_as ibias_df asdfda
VSUB sub! 0 DC 0
VVDD vdd 0 DC {vdd}
IAS 0 feed_as DC {ibias_as_a}
VSENSE_AS feed_as ibias_as DC 0
IDF 0 feed_df DC {ibias_df_a}
VSENSE_DF feed_df ibias_df DC 0
VIN source 0 DC 0 AC 1
RIN source in 50 noisy=0
ROUT out 0 50 noisy=0
**** begin user architecture code

* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.param ibias_as_a=286u ibias_df_a=286u
* go straight to gmin stepping: the references are off at 0 V, and the plain Newton attempt throws
* the bias nets to kilovolts and beyond and fails (the rppd vmax warnings)
.option noopiter
* join sub! of every cell into the one net that VSUB ties to ground
.global sub!
.control
set num_threads=1
* sweep 3 to 15 GHz in 100 MHz steps: both band edges are sweep points
noise v(out) VIN lin 121 3g 15g
* write the spectra (plot noise1), not the integrated noise (noise2, the current plot)
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt inoise_spectrum
.endc


**** end user architecture code
**.ends

* expanding   symbol:  asdfda.sym # of pins=6
.subckt asdfda IN OUT VDD VSS IBIAS_AS IBIAS_DF
*.iopin IN
*.iopin OUT
*.iopin VDD
*.iopin VSS
*.iopin IBIAS_AS
*.iopin IBIAS_DF
xcin IN net1 cmim_w28p8_l28p8_r2_c2
xlg0 net1 net2 VSS ind_w4_s2p1_d36p34_n2
xlg1 net2 net3 VSS ind_w6_s2p1_d43p7_n2
xlg2 net4 net3 VSS ind_w4_s2p1_d36p34_n2
xrg net4 IBIAS_AS rppd_w12_l2p04
xp1 net5 net6 net2 VSS VSS pair_nmos_f10_w1p25_l0p13_m3
xp2 net7 net8 net3 VSS VSS pair_nmos_f10_w1p25_l0p13_m3
xrefas IBIAS_AS IBIAS_AS VSS VSS nmos_f2_w1p25_l0p13_m1
xcdas IBIAS_AS VSS cmim_w40p8_l40p8_r2_c2
xlil0 net9 net5 VSS ind_w4_s2p1_d36p34_n2
xlil1 net5 net7 VSS ind_w8_s2p1_d72p08_n2
xlil2 net7 ASL VSS ind_w4_s2p1_d36p34_n2
xlir0 net12 net6 VSS ind_w4_s2p1_d36p34_n2
xlir1 net6 net8 VSS ind_w8_s2p1_d72p08_n2
xlir2 net8 ASR VSS ind_w4_s2p1_d36p34_n2
xlcl net10 net9 VSS ind_w3_s2p5_d80p54_n3
xlcl2 net10 VDD VSS ind_w3_s2p5_d80p54_n3
xlcr net13 net12 VSS ind_w3_s2p5_d80p54_n3
xlcr2 net13 VDD VSS ind_w3_s2p5_d80p54_n3
xril net9 net11 rppd_w6_l2p275
xcil net11 VSS cmim_w28p8_l28p8_r2_c2
xrir net12 net14 rppd_w6_l2p275
xcir net14 VSS cmim_w28p8_l28p8_r2_c2
xlf0 ASL net15 VSS ind_w4_s2p1_d36p34_n2
xlf1 net15 net16 VSS ind_w8_s2p1_d72p08_n2
xlf2 ASR net16 VSS ind_w4_s2p1_d36p34_n2
xcc1 net15 DFG_L cmim_w18p2_l18p2_r1_c1
xcc2 net16 DFG_R cmim_w18p2_l18p2_r1_c1
xrb1 DFG_L IBIAS_DF rppd_w2_l38p42
xrb2 DFG_R IBIAS_DF rppd_w2_l38p42
xrefdf IBIAS_DF IBIAS_DF VSS VSS nmos_f2_w1p25_l0p13_m1
xcddf IBIAS_DF VSS cmim_w40p8_l40p8_r2_c2
xm5 DFD_L DFG_L VSS VSS nmos_f14_w1p25_l0p13_m3
xm6 DFD_R DFG_R VSS VSS nmos_f14_w1p25_l0p13_m3
xld0 net18 DFD_L VSS ind_w6_s2p1_d49p04_n2
xld1 DFD_L net17 VSS ind_w4_s2p1_d36p34_n2
xld2 DFD_R net17 VSS ind_w4_s2p1_d36p34_n2
xld3 net18 DFD_R VSS ind_w6_s2p1_d49p04_n2
xrc net17 VDD rppd_w6_l3p2
xlcd net19 net18 VSS ind_w3_s2p5_d80p54_n3
xlcd2 net19 VDD VSS ind_w3_s2p5_d80p54_n3
xcout net18 OUT cmim_w28p8_l28p8_r2_c2
xcdv VDD VSS cmim_w40p8_l40p8_r2_c2
.ends


* expanding   symbol:  cmim_w28p8_l28p8_r2_c2.sym # of pins=2
.subckt cmim_w28p8_l28p8_r2_c2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=28.8e-6 l=28.8e-6 m=4
.ends


* expanding   symbol:  ind_w4_s2p1_d36p34_n2.sym # of pins=3
.subckt ind_w4_s2p1_d36p34_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=4e-6 s=2.1e-6 d=36.34e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w6_s2p1_d43p7_n2.sym # of pins=3
.subckt ind_w6_s2p1_d43p7_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=6e-6 s=2.1e-6 d=43.7e-6 nr_r=2 m=1
.ends


* expanding   symbol:  rppd_w12_l2p04.sym # of pins=2
.subckt rppd_w12_l2p04 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=12e-6 l=2.04e-6 m=1 b=0
.ends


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


* expanding   symbol:  nmos_f2_w1p25_l0p13_m1.sym # of pins=4
.subckt nmos_f2_w1p25_l0p13_m1 D G S B
*.iopin D
*.ipin G
*.iopin S
*.iopin B
XM1 D G S B sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1 rfmode=1
XMD1 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
XMD2 S S S B sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
.ends


* expanding   symbol:  cmim_w40p8_l40p8_r2_c2.sym # of pins=2
.subckt cmim_w40p8_l40p8_r2_c2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=40.8e-6 l=40.8e-6 m=4
.ends


* expanding   symbol:  ind_w8_s2p1_d72p08_n2.sym # of pins=3
.subckt ind_w8_s2p1_d72p08_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=8e-6 s=2.1e-6 d=72.08e-6 nr_r=2 m=1
.ends


* expanding   symbol:  ind_w3_s2p5_d80p54_n3.sym # of pins=3
.subckt ind_w3_s2p5_d80p54_n3 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=3e-6 s=2.5e-6 d=80.54e-6 nr_r=3 m=1
.ends


* expanding   symbol:  rppd_w6_l2p275.sym # of pins=2
.subckt rppd_w6_l2p275 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=6e-6 l=2.275e-6 m=1 b=0
.ends


* expanding   symbol:  cmim_w18p2_l18p2_r1_c1.sym # of pins=2
.subckt cmim_w18p2_l18p2_r1_c1 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XC1 PLUS MINUS cap_cmim w=18.2e-6 l=18.2e-6 m=1
.ends


* expanding   symbol:  rppd_w2_l38p42.sym # of pins=2
.subckt rppd_w2_l38p42 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=2e-6 l=38.42e-6 m=1 b=0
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


* expanding   symbol:  ind_w6_s2p1_d49p04_n2.sym # of pins=3
.subckt ind_w6_s2p1_d49p04_n2 LA LB SUB
*.iopin LA
*.iopin LB
*.iopin SUB
XL1 LA LB SUB inductor2 w=6e-6 s=2.1e-6 d=49.04e-6 nr_r=2 m=1
.ends


* expanding   symbol:  rppd_w6_l3p2.sym # of pins=2
.subckt rppd_w6_l3p2 PLUS MINUS
*.iopin PLUS
*.iopin MINUS
XR1 PLUS MINUS sub! rppd w=6e-6 l=3.2e-6 m=1 b=0
.ends

.end
