v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {asdfda
active-split dual-feed
distributed amplifier} -1000 300 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 1 {name=p1 lab=IN}
C {devices/iopin.sym} 160 1950 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -940 20 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} -940 100 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} -160 980 0 1 {name=p5 lab=IBIAS_AS}
C {devices/iopin.sym} -940 1880 0 1 {name=p6 lab=IBIAS_DF}
C {cmim_w28p8_l28p8_r2_c2.sym} 60 60 0 0 {name=xcin}
C {ind_w4_s2p1_d36p34_n2.sym} 60 200 0 0 {name=xlg0}
C {ind_w6_s2p1_d43p7_n2.sym} 60 560 0 0 {name=xlg1}
C {ind_w4_s2p1_d36p34_n2.sym} 60 800 2 1 {name=xlg2}
C {rppd_w12_l2p04.sym} 60 920 0 0 {name=xrg}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} -200 440 0 1 {name=xp1}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} -200 680 0 1 {name=xp2}
C {nmos_f2_w1p25_l0p13_m1.sym} 60 1060 0 0 {name=xrefas}
C {cmim_w40p8_l40p8_r2_c2.sym} -100 1060 0 1 {name=xcdas}
C {ind_w4_s2p1_d36p34_n2.sym} -510 200 0 1 {name=xlil0}
C {ind_w8_s2p1_d72p08_n2.sym} -510 440 0 1 {name=xlil1}
C {ind_w4_s2p1_d36p34_n2.sym} -510 760 0 1 {name=xlil2}
C {ind_w4_s2p1_d36p34_n2.sym} 510 200 0 0 {name=xlir0}
C {ind_w8_s2p1_d72p08_n2.sym} 510 440 0 0 {name=xlir1}
C {ind_w4_s2p1_d36p34_n2.sym} 510 760 0 0 {name=xlir2}
C {ind_w3_s2p5_d80p54_n3.sym} -510 60 0 1 {name=xlcl}
C {ind_w3_s2p5_d80p54_n3.sym} -510 -60 2 0 {name=xlcl2}
C {ind_w3_s2p5_d80p54_n3.sym} 510 60 0 0 {name=xlcr}
C {ind_w3_s2p5_d80p54_n3.sym} 510 -60 2 1 {name=xlcr2}
C {rppd_w6_l2p275.sym} -270 140 0 0 {name=xril}
C {cmim_w28p8_l28p8_r2_c2.sym} -270 260 0 0 {name=xcil}
C {rppd_w6_l2p275.sym} 270 140 0 1 {name=xrir}
C {cmim_w28p8_l28p8_r2_c2.sym} 270 260 0 1 {name=xcir}
C {ind_w4_s2p1_d36p34_n2.sym} -510 1040 0 1 {name=xlf0}
C {ind_w8_s2p1_d72p08_n2.sym} 0 1210 0 0 {name=xlf1}
C {ind_w4_s2p1_d36p34_n2.sym} 510 1040 0 0 {name=xlf2}
C {cmim_w18p2_l18p2_r1_c1.sym} -510 1340 0 1 {name=xcc1}
C {cmim_w18p2_l18p2_r1_c1.sym} 510 1340 0 0 {name=xcc2}
C {rppd_w2_l38p42.sym} -510 1840 0 1 {name=xrb1}
C {rppd_w2_l38p42.sym} 510 1840 0 0 {name=xrb2}
C {nmos_f2_w1p25_l0p13_m1.sym} -740 1980 0 0 {name=xrefdf}
C {cmim_w40p8_l40p8_r2_c2.sym} -900 1980 0 1 {name=xcddf}
C {nmos_f14_w1p25_l0p13_m3.sym} -340 1740 0 0 {name=xm5}
C {nmos_f14_w1p25_l0p13_m3.sym} 340 1740 0 1 {name=xm6}
C {ind_w6_s2p1_d49p04_n2.sym} -140 1720 2 1 {name=xld0}
C {ind_w4_s2p1_d36p34_n2.sym} -140 1540 2 1 {name=xld1}
C {ind_w4_s2p1_d36p34_n2.sym} 140 1540 2 0 {name=xld2}
C {ind_w6_s2p1_d49p04_n2.sym} 140 1720 2 0 {name=xld3}
C {rppd_w6_l3p2.sym} 60 1400 0 0 {name=xrc}
C {ind_w3_s2p5_d80p54_n3.sym} -160 1880 2 0 {name=xlcd}
C {ind_w3_s2p5_d80p54_n3.sym} -160 1960 0 1 {name=xlcd2}
C {cmim_w28p8_l28p8_r2_c2.sym} 60 1880 0 0 {name=xcout}
C {cmim_w40p8_l40p8_r2_c2.sym} -800 60 0 0 {name=xcdv}
N -940 20 -900 20 {}
N -900 20 -900 50 {}
N -900 50 -860 50 {}
N -940 100 -900 100 {}
N -900 100 -900 70 {}
N -900 70 -860 70 {}
N -100 0 0 0 {}
N 0 0 0 50 {}
N 0 70 0 190 {}
N 0 210 0 440 {}
N 0 440 0 550 {}
N 0 570 0 680 {}
N 0 680 0 790 {}
N 0 810 0 910 {}
N 0 930 0 980 {}
N 0 980 0 1030 {}
N -160 980 0 980 {}
N 0 1030 0 1050 {}
N -40 1050 0 1050 {}
N -40 1070 0 1070 {}
N 0 1070 0 1090 {}
N 0 1090 0 1120 {}
N -140 440 0 440 {}
N -140 400 -120 400 {}
N -120 400 -120 320 {}
N -120 320 -450 320 {}
N -140 420 -60 420 {}
N -60 420 -60 380 {}
N -60 380 450 380 {}
N -140 460 -140 480 {}
N -140 680 0 680 {}
N -140 640 -120 640 {}
N -120 640 -120 560 {}
N -120 560 -450 560 {}
N -140 660 -60 660 {}
N -60 660 -60 620 {}
N -60 620 450 620 {}
N -140 700 -140 720 {}
N -450 70 -450 130 {}
N -450 -50 -450 50 {}
N -450 130 -450 190 {}
N -450 130 -330 130 {}
N -330 150 -330 250 {}
N -450 210 -450 320 {}
N -450 320 -450 430 {}
N -450 450 -450 560 {}
N -450 560 -450 750 {}
N 450 70 450 130 {}
N 450 -50 450 50 {}
N 450 130 450 190 {}
N 450 130 330 130 {}
N 330 150 330 250 {}
N 450 210 450 380 {}
N 450 380 450 430 {}
N 450 450 450 620 {}
N 450 620 450 750 {}
N -450 770 -450 900 {}
N -450 900 -450 1030 {}
N -450 1050 -450 1200 {}
N -450 1200 -450 1330 {}
N -450 1350 -450 1480 {}
N -450 1480 -450 1730 {}
N -450 1730 -450 1830 {}
N -450 1730 -400 1730 {}
N -450 1850 -450 1900 {}
N -400 1710 -420 1710 {}
N -420 1710 -420 1630 {}
N -420 1630 -200 1630 {}
N -400 1750 -400 1770 {}
N -400 1770 -400 1820 {}
N 450 770 450 900 {}
N 450 900 450 1030 {}
N 450 1050 450 1280 {}
N 450 1280 450 1330 {}
N 450 1350 450 1480 {}
N 450 1480 450 1730 {}
N 450 1730 450 1830 {}
N 450 1730 400 1730 {}
N 450 1850 450 1900 {}
N 400 1710 420 1710 {}
N 420 1710 420 1630 {}
N 420 1630 200 1630 {}
N 400 1750 400 1770 {}
N 400 1770 400 1820 {}
N -450 1200 -60 1200 {}
N -60 1220 -60 1280 {}
N -60 1280 450 1280 {}
N -200 1330 0 1330 {}
N 0 1330 200 1330 {}
N 0 1330 0 1390 {}
N -200 1330 -200 1530 {}
N -200 1550 -200 1630 {}
N -200 1630 -200 1710 {}
N -200 1730 -200 1820 {}
N 200 1330 200 1530 {}
N 200 1550 200 1630 {}
N 200 1630 200 1710 {}
N 200 1730 200 1820 {}
N -200 1820 -100 1820 {}
N -100 1820 0 1820 {}
N 0 1820 200 1820 {}
N -100 1820 -100 1870 {}
N -100 1890 -100 1950 {}
N 0 1820 0 1870 {}
N 0 1890 0 1950 {}
N 0 1950 160 1950 {}
N -940 1880 -800 1880 {}
N -800 1880 -800 1950 {}
N -800 1950 -800 1970 {}
N -840 1970 -800 1970 {}
N -840 1990 -800 1990 {}
N -800 1990 -800 2010 {}
N -800 2010 -800 2040 {}
C {devices/lab_pin.sym} 0 1120 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} -140 480 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} -140 720 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -450 -70 0 1 {name=l4 lab=VDD}
C {devices/lab_pin.sym} 450 -70 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -330 270 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 330 270 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -450 900 0 0 {name=l8 lab=ASL}
C {devices/lab_pin.sym} -450 1480 0 0 {name=l9 lab=DFG_L}
C {devices/lab_pin.sym} -450 1900 0 0 {name=l10 lab=IBIAS_DF}
C {devices/lab_pin.sym} -400 1820 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 450 900 0 1 {name=l12 lab=ASR}
C {devices/lab_pin.sym} 450 1480 0 1 {name=l13 lab=DFG_R}
C {devices/lab_pin.sym} 450 1900 0 1 {name=l14 lab=IBIAS_DF}
C {devices/lab_pin.sym} 400 1820 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} -200 1630 0 1 {name=l17 lab=DFD_L}
C {devices/lab_pin.sym} 200 1630 0 0 {name=l18 lab=DFD_R}
C {devices/lab_pin.sym} -100 1970 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -800 2040 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 60 245 1 0 {name=lsub1 lab=VSS}
C {devices/lab_pin.sym} 60 605 1 0 {name=lsub2 lab=VSS}
C {devices/lab_pin.sym} 60 755 3 0 {name=lsub3 lab=VSS}
C {devices/lab_pin.sym} -510 245 1 0 {name=lsub4 lab=VSS}
C {devices/lab_pin.sym} -510 485 1 0 {name=lsub5 lab=VSS}
C {devices/lab_pin.sym} -510 805 1 0 {name=lsub6 lab=VSS}
C {devices/lab_pin.sym} 510 245 1 0 {name=lsub7 lab=VSS}
C {devices/lab_pin.sym} 510 485 1 0 {name=lsub8 lab=VSS}
C {devices/lab_pin.sym} 510 805 1 0 {name=lsub9 lab=VSS}
C {devices/lab_pin.sym} -510 105 1 0 {name=lsub10 lab=VSS}
C {devices/lab_pin.sym} -510 -105 3 0 {name=lsub11 lab=VSS}
C {devices/lab_pin.sym} 510 105 1 0 {name=lsub12 lab=VSS}
C {devices/lab_pin.sym} 510 -105 3 0 {name=lsub13 lab=VSS}
C {devices/lab_pin.sym} -510 1085 1 0 {name=lsub14 lab=VSS}
C {devices/lab_pin.sym} 0 1255 1 0 {name=lsub15 lab=VSS}
C {devices/lab_pin.sym} 510 1085 1 0 {name=lsub16 lab=VSS}
C {devices/lab_pin.sym} -140 1675 3 0 {name=lsub17 lab=VSS}
C {devices/lab_pin.sym} -140 1495 3 0 {name=lsub18 lab=VSS}
C {devices/lab_pin.sym} 140 1495 3 0 {name=lsub19 lab=VSS}
C {devices/lab_pin.sym} 140 1675 3 0 {name=lsub20 lab=VSS}
C {devices/lab_pin.sym} -160 1835 3 0 {name=lsub21 lab=VSS}
C {devices/lab_pin.sym} -160 2005 1 0 {name=lsub22 lab=VSS}
