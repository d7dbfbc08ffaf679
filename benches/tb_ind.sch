v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ind bench: inductance, Q and self-resonance of the spiral cells from the model on the extracted netlists
By hand: signoff sim signoff/primitives.toml ind --corner typical} -420 -400 0 0 0.3 0.3 {}
T {Drive LA with 1 V AC, LB and SUB at ground: Z = 1 / Y11 with the far end shorted, as a choke sits.} -420 -100 0 0 0.25 0.25 {}
N -400 -10 -220 -10 {}
N -240 10 -220 10 {}
N 100 -10 280 -10 {}
N 260 10 280 10 {}
N -400 150 -220 150 {}
N -240 170 -220 170 {}
N 100 150 280 150 {}
N 260 170 280 170 {}
N -400 310 -220 310 {}
N -240 330 -220 330 {}
N 100 310 280 310 {}
N 260 330 280 330 {}
N -400 470 -220 470 {}
N -240 490 -220 490 {}
C {ind_w6_s2p1_d43p7_n2.sym} -160 0 0 0 {name=XLG}
C {devices/vsource.sym} -400 20 0 0 {name=VLG value="DC 0 AC 1"}
C {ind_w8_s2p1_d72p08_n2.sym} 340 0 0 0 {name=XLINT}
C {devices/vsource.sym} 100 20 0 0 {name=VLINT value="DC 0 AC 1"}
C {ind_w8_s2p1_d86p56_n2.sym} -160 160 0 0 {name=XLD}
C {devices/vsource.sym} -400 180 0 0 {name=VLD value="DC 0 AC 1"}
C {ind_w4_s2p1_d94_n4.sym} 340 160 0 0 {name=XCHOKE}
C {devices/vsource.sym} 100 180 0 0 {name=VCHOKE value="DC 0 AC 1"}
C {ind_w4_s2p1_d36p34_n2.sym} -160 320 0 0 {name=XHALF}
C {devices/vsource.sym} -400 340 0 0 {name=VHALF value="DC 0 AC 1"}
C {ind_w6_s2p1_d49p04_n2.sym} 340 320 0 0 {name=XLDEND}
C {devices/vsource.sym} 100 340 0 0 {name=VLDEND value="DC 0 AC 1"}
C {ind_w3_s2p5_d80p54_n3.sym} -160 480 0 0 {name=XHALFCHOKE}
C {devices/vsource.sym} -400 500 0 0 {name=VHALFCHOKE value="DC 0 AC 1"}
C {devices/code_shown.sym} -420 640 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep 1 to 100 GHz in 1 GHz steps: 1, 5, 10 and 20 GHz are sweep points
ac lin 100 1g 100g
set wr_singlescale
set wr_vecnames
wrdata ind_ac.txt i(vlg) i(vlint) i(vld) i(vchoke) i(vhalf) i(vldend) i(vhalfchoke)
.endc
"}
C {devices/lab_wire.sym} -290 -10 0 0 {name=l3 lab=la_lg}
C {devices/gnd.sym} -400 50 0 0 {name=l4 lab=0}
C {devices/gnd.sym} -240 10 0 0 {name=l6 lab=0}
C {devices/lab_wire.sym} 210 -10 0 0 {name=l7 lab=la_lint}
C {devices/gnd.sym} 100 50 0 0 {name=l8 lab=0}
C {devices/gnd.sym} 260 10 0 0 {name=l10 lab=0}
C {devices/lab_wire.sym} -290 150 0 0 {name=l11 lab=la_ld}
C {devices/gnd.sym} -400 210 0 0 {name=l12 lab=0}
C {devices/gnd.sym} -240 170 0 0 {name=l14 lab=0}
C {devices/lab_wire.sym} 210 150 0 0 {name=l15 lab=la_choke}
C {devices/gnd.sym} 100 210 0 0 {name=l16 lab=0}
C {devices/gnd.sym} 260 170 0 0 {name=l18 lab=0}
C {devices/lab_wire.sym} -290 310 0 0 {name=l19 lab=la_half}
C {devices/gnd.sym} -400 370 0 0 {name=l20 lab=0}
C {devices/gnd.sym} -240 330 0 0 {name=l22 lab=0}
C {devices/lab_wire.sym} 210 310 0 0 {name=l23 lab=la_ldend}
C {devices/gnd.sym} 100 370 0 0 {name=l24 lab=0}
C {devices/gnd.sym} 260 330 0 0 {name=l26 lab=0}
C {devices/lab_wire.sym} -290 470 0 0 {name=l27 lab=la_half_choke}
C {devices/gnd.sym} -400 530 0 0 {name=l28 lab=0}
C {devices/gnd.sym} -240 490 0 0 {name=l29 lab=0}
C {devices/gnd.sym} -160 45 0 0 {name=l41 lab=0}
C {devices/gnd.sym} 340 45 0 0 {name=l42 lab=0}
C {devices/gnd.sym} -160 205 0 0 {name=l43 lab=0}
C {devices/gnd.sym} 340 205 0 0 {name=l44 lab=0}
C {devices/gnd.sym} -160 365 0 0 {name=l45 lab=0}
C {devices/gnd.sym} 340 365 0 0 {name=l46 lab=0}
C {devices/gnd.sym} -160 525 0 0 {name=l47 lab=0}
