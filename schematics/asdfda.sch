v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {asdfda: active-split dual-feed distributed amplifier, made only of the library's cells.
IN drives the active-split gate line (half sections of 0.26 nH at its ends, 0.31 nH between its two taps),
terminated by 50 ohm into the IBIAS_AS reference. Two mirrored pairs feed the left and right split drain
lines (0.26 / 0.52 / 0.26 nH), each with a 110 ohm idle termination behind a DC block and a 3.5 nH choke
from VDD. ASL and ASR drive the two ends of the dual-feed gate line; its taps reach the dual-feed gates
DFG_L and DFG_R through C_C, biased from IBIAS_DF through 5 kohm. The dual-feed drain line (0.35 / 0.26 /
0.26 / 0.35 nH) is joined at both ends into the output node, fed from VDD by a 3.5 nH choke, with 150 ohm
from its centre to VDD; a DC block leads to OUT. Each IBIAS pin takes a constant current into a two-finger
reference beside a 10 pF decoupling capacitor. The spirals' and resistors' substrate terminal is the
global sub!, which the benches tie to ground.
The .subckt port order IN OUT VDD VSS IBIAS_AS IBIAS_DF follows the order of the pin instances in this file.} -400 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} -400 -360 0 1 {name=p2 lab=OUT}
C {devices/iopin.sym} -400 -320 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -280 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -240 0 1 {name=p5 lab=IBIAS_AS}
C {devices/iopin.sym} -400 -200 0 1 {name=p6 lab=IBIAS_DF}
C {cmim_w28p8_l28p8_r2_c2.sym} 200 -200 0 0 {name=xcin}
C {devices/lab_pin.sym} 140 -210 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 140 -190 0 0 {name=l2 lab=g_in}
C {ind_w4_s2p1_d36p34_n2.sym} 600 -200 0 0 {name=xlg0}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l3 lab=g_in}
C {devices/lab_pin.sym} 540 -190 0 0 {name=l4 lab=gt1}
C {ind_w6_s2p1_d43p7_n2.sym} 1000 -200 0 0 {name=xlg1}
C {devices/lab_pin.sym} 940 -210 0 0 {name=l5 lab=gt1}
C {devices/lab_pin.sym} 940 -190 0 0 {name=l6 lab=gt2}
C {ind_w4_s2p1_d36p34_n2.sym} 1400 -200 0 0 {name=xlg2}
C {devices/lab_pin.sym} 1340 -210 0 0 {name=l7 lab=gt2}
C {devices/lab_pin.sym} 1340 -190 0 0 {name=l8 lab=g_end}
C {rppd_w12_l2p04.sym} 1800 -200 0 0 {name=xrg}
C {devices/lab_pin.sym} 1740 -210 0 0 {name=l9 lab=g_end}
C {devices/lab_pin.sym} 1740 -190 0 0 {name=l10 lab=IBIAS_AS}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} 2200 -200 0 0 {name=xp1}
C {devices/lab_pin.sym} 2140 -240 0 0 {name=l11 lab=dl1}
C {devices/lab_pin.sym} 2140 -220 0 0 {name=l12 lab=dr1}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l13 lab=gt1}
C {devices/lab_pin.sym} 2140 -180 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l15 lab=VSS}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} 200 100 0 0 {name=xp2}
C {devices/lab_pin.sym} 140 60 0 0 {name=l16 lab=dl2}
C {devices/lab_pin.sym} 140 80 0 0 {name=l17 lab=dr2}
C {devices/lab_pin.sym} 140 100 0 0 {name=l18 lab=gt2}
C {devices/lab_pin.sym} 140 120 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 140 140 0 0 {name=l20 lab=VSS}
C {nmos_f2_w1p25_l0p13_m1.sym} 600 100 0 0 {name=xrefas}
C {devices/lab_pin.sym} 540 70 0 0 {name=l21 lab=IBIAS_AS}
C {devices/lab_pin.sym} 540 90 0 0 {name=l22 lab=IBIAS_AS}
C {devices/lab_pin.sym} 540 110 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 540 130 0 0 {name=l24 lab=VSS}
C {cmim_w40p8_l40p8_r2_c2.sym} 1000 100 0 0 {name=xcdas}
C {devices/lab_pin.sym} 940 90 0 0 {name=l25 lab=IBIAS_AS}
C {devices/lab_pin.sym} 940 110 0 0 {name=l26 lab=VSS}
C {ind_w4_s2p1_d36p34_n2.sym} 1400 100 0 0 {name=xlil0}
C {devices/lab_pin.sym} 1340 90 0 0 {name=l27 lab=idle_l}
C {devices/lab_pin.sym} 1340 110 0 0 {name=l28 lab=dl1}
C {ind_w8_s2p1_d72p08_n2.sym} 1800 100 0 0 {name=xlil1}
C {devices/lab_pin.sym} 1740 90 0 0 {name=l29 lab=dl1}
C {devices/lab_pin.sym} 1740 110 0 0 {name=l30 lab=dl2}
C {ind_w4_s2p1_d36p34_n2.sym} 2200 100 0 0 {name=xlil2}
C {devices/lab_pin.sym} 2140 90 0 0 {name=l31 lab=dl2}
C {devices/lab_pin.sym} 2140 110 0 0 {name=l32 lab=ASL}
C {ind_w4_s2p1_d36p34_n2.sym} 200 400 0 0 {name=xlir0}
C {devices/lab_pin.sym} 140 390 0 0 {name=l33 lab=idle_r}
C {devices/lab_pin.sym} 140 410 0 0 {name=l34 lab=dr1}
C {ind_w8_s2p1_d72p08_n2.sym} 600 400 0 0 {name=xlir1}
C {devices/lab_pin.sym} 540 390 0 0 {name=l35 lab=dr1}
C {devices/lab_pin.sym} 540 410 0 0 {name=l36 lab=dr2}
C {ind_w4_s2p1_d36p34_n2.sym} 1000 400 0 0 {name=xlir2}
C {devices/lab_pin.sym} 940 390 0 0 {name=l37 lab=dr2}
C {devices/lab_pin.sym} 940 410 0 0 {name=l38 lab=ASR}
C {ind_w4_s2p1_d94_n4.sym} 1400 400 0 0 {name=xlcl}
C {devices/lab_pin.sym} 1340 390 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1340 410 0 0 {name=l40 lab=idle_l}
C {ind_w4_s2p1_d94_n4.sym} 1800 400 0 0 {name=xlcr}
C {devices/lab_pin.sym} 1740 390 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1740 410 0 0 {name=l42 lab=idle_r}
C {rppd_w6_l2p275.sym} 2200 400 0 0 {name=xril}
C {devices/lab_pin.sym} 2140 390 0 0 {name=l43 lab=idle_l}
C {devices/lab_pin.sym} 2140 410 0 0 {name=l44 lab=ti_l}
C {cmim_w28p8_l28p8_r2_c2.sym} 200 700 0 0 {name=xcil}
C {devices/lab_pin.sym} 140 690 0 0 {name=l45 lab=ti_l}
C {devices/lab_pin.sym} 140 710 0 0 {name=l46 lab=VSS}
C {rppd_w6_l2p275.sym} 600 700 0 0 {name=xrir}
C {devices/lab_pin.sym} 540 690 0 0 {name=l47 lab=idle_r}
C {devices/lab_pin.sym} 540 710 0 0 {name=l48 lab=ti_r}
C {cmim_w28p8_l28p8_r2_c2.sym} 1000 700 0 0 {name=xcir}
C {devices/lab_pin.sym} 940 690 0 0 {name=l49 lab=ti_r}
C {devices/lab_pin.sym} 940 710 0 0 {name=l50 lab=VSS}
C {ind_w4_s2p1_d36p34_n2.sym} 1400 700 0 0 {name=xlf0}
C {devices/lab_pin.sym} 1340 690 0 0 {name=l51 lab=ASL}
C {devices/lab_pin.sym} 1340 710 0 0 {name=l52 lab=fg1}
C {ind_w8_s2p1_d72p08_n2.sym} 1800 700 0 0 {name=xlf1}
C {devices/lab_pin.sym} 1740 690 0 0 {name=l53 lab=fg1}
C {devices/lab_pin.sym} 1740 710 0 0 {name=l54 lab=fg2}
C {ind_w4_s2p1_d36p34_n2.sym} 2200 700 0 0 {name=xlf2}
C {devices/lab_pin.sym} 2140 690 0 0 {name=l55 lab=fg2}
C {devices/lab_pin.sym} 2140 710 0 0 {name=l56 lab=ASR}
C {cmim_w18p2_l18p2_r1_c1.sym} 200 1000 0 0 {name=xcc1}
C {devices/lab_pin.sym} 140 990 0 0 {name=l57 lab=fg1}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l58 lab=DFG_L}
C {cmim_w18p2_l18p2_r1_c1.sym} 600 1000 0 0 {name=xcc2}
C {devices/lab_pin.sym} 540 990 0 0 {name=l59 lab=fg2}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l60 lab=DFG_R}
C {rppd_w2_l38p42.sym} 1000 1000 0 0 {name=xrb1}
C {devices/lab_pin.sym} 940 990 0 0 {name=l61 lab=DFG_L}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l62 lab=IBIAS_DF}
C {rppd_w2_l38p42.sym} 1400 1000 0 0 {name=xrb2}
C {devices/lab_pin.sym} 1340 990 0 0 {name=l63 lab=DFG_R}
C {devices/lab_pin.sym} 1340 1010 0 0 {name=l64 lab=IBIAS_DF}
C {nmos_f2_w1p25_l0p13_m1.sym} 1800 1000 0 0 {name=xrefdf}
C {devices/lab_pin.sym} 1740 970 0 0 {name=l65 lab=IBIAS_DF}
C {devices/lab_pin.sym} 1740 990 0 0 {name=l66 lab=IBIAS_DF}
C {devices/lab_pin.sym} 1740 1010 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1740 1030 0 0 {name=l68 lab=VSS}
C {cmim_w40p8_l40p8_r2_c2.sym} 2200 1000 0 0 {name=xcddf}
C {devices/lab_pin.sym} 2140 990 0 0 {name=l69 lab=IBIAS_DF}
C {devices/lab_pin.sym} 2140 1010 0 0 {name=l70 lab=VSS}
C {nmos_f14_w1p25_l0p13_m3.sym} 200 1300 0 0 {name=xm5}
C {devices/lab_pin.sym} 140 1270 0 0 {name=l71 lab=DFD_L}
C {devices/lab_pin.sym} 140 1290 0 0 {name=l72 lab=DFG_L}
C {devices/lab_pin.sym} 140 1310 0 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 140 1330 0 0 {name=l74 lab=VSS}
C {nmos_f14_w1p25_l0p13_m3.sym} 600 1300 0 0 {name=xm6}
C {devices/lab_pin.sym} 540 1270 0 0 {name=l75 lab=DFD_R}
C {devices/lab_pin.sym} 540 1290 0 0 {name=l76 lab=DFG_R}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 540 1330 0 0 {name=l78 lab=VSS}
C {ind_w6_s2p1_d49p04_n2.sym} 1000 1300 0 0 {name=xld0}
C {devices/lab_pin.sym} 940 1290 0 0 {name=l79 lab=comb}
C {devices/lab_pin.sym} 940 1310 0 0 {name=l80 lab=DFD_L}
C {ind_w4_s2p1_d36p34_n2.sym} 1400 1300 0 0 {name=xld1}
C {devices/lab_pin.sym} 1340 1290 0 0 {name=l81 lab=DFD_L}
C {devices/lab_pin.sym} 1340 1310 0 0 {name=l82 lab=dfc}
C {ind_w4_s2p1_d36p34_n2.sym} 1800 1300 0 0 {name=xld2}
C {devices/lab_pin.sym} 1740 1290 0 0 {name=l83 lab=dfc}
C {devices/lab_pin.sym} 1740 1310 0 0 {name=l84 lab=DFD_R}
C {ind_w6_s2p1_d49p04_n2.sym} 2200 1300 0 0 {name=xld3}
C {devices/lab_pin.sym} 2140 1290 0 0 {name=l85 lab=DFD_R}
C {devices/lab_pin.sym} 2140 1310 0 0 {name=l86 lab=comb}
C {rppd_w6_l3p2.sym} 200 1600 0 0 {name=xrc}
C {devices/lab_pin.sym} 140 1590 0 0 {name=l87 lab=dfc}
C {devices/lab_pin.sym} 140 1610 0 0 {name=l88 lab=VDD}
C {ind_w4_s2p1_d94_n4.sym} 600 1600 0 0 {name=xlcd}
C {devices/lab_pin.sym} 540 1590 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 540 1610 0 0 {name=l90 lab=comb}
C {cmim_w28p8_l28p8_r2_c2.sym} 1000 1600 0 0 {name=xcout}
C {devices/lab_pin.sym} 940 1590 0 0 {name=l91 lab=comb}
C {devices/lab_pin.sym} 940 1610 0 0 {name=l92 lab=OUT}
C {cmim_w40p8_l40p8_r2_c2.sym} 1400 1600 0 0 {name=xcdv}
C {devices/lab_pin.sym} 1340 1590 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1340 1610 0 0 {name=l94 lab=VSS}
