v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ind bench: inductance, Q and self-resonance of the spiral cells from the model on the extracted netlists
By hand: signoff sim signoff/primitives.toml ind --corner typical} -400 -420 0 0 0.3 0.3 {}
T {VSUB holds the cells' substrate node sub! (global, in the code block) at ground.} -400 -330 0 0 0.25 0.25 {}
T {Drive LA with 1 V AC, LB at ground: Z = 1 / Y11 with the far end shorted, as a choke sits.} -400 -120 0 0 0.25 0.25 {}
N -340 -10 -360 -10 {lab=la_lg}
N -340 10 -360 10 {lab=0}
N 60 -10 40 -10 {lab=la_lint}
N 60 10 40 10 {lab=0}
N -340 150 -360 150 {lab=la_ld}
N -340 170 -360 170 {lab=0}
N 60 150 40 150 {lab=la_choke}
N 60 170 40 170 {lab=0}
N -340 310 -360 310 {lab=la_half}
N -340 330 -360 330 {lab=0}
N 60 310 40 310 {lab=la_ldend}
N 60 330 40 330 {lab=0}
C {devices/vsource.sym} -360 -220 0 0 {name=VSUB value="DC 0"}
C {devices/lab_pin.sym} -360 -250 0 0 {name=l1 lab=sub!}
C {devices/gnd.sym} -360 -190 0 0 {name=l2 lab=0}
C {ind_w6_s2p1_d43p7_n2.sym} -280 0 0 0 {name=XLG}
C {devices/lab_pin.sym} -360 -10 0 0 {name=l3 lab=la_lg}
C {devices/gnd.sym} -360 10 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -140 0 0 0 {name=VLG value="DC 0 AC 1"}
C {devices/lab_pin.sym} -140 -30 0 0 {name=l5 lab=la_lg}
C {devices/gnd.sym} -140 30 0 0 {name=l6 lab=0}
C {ind_w8_s2p1_d72p08_n2.sym} 120 0 0 0 {name=XLINT}
C {devices/lab_pin.sym} 40 -10 0 0 {name=l7 lab=la_lint}
C {devices/gnd.sym} 40 10 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 260 0 0 0 {name=VLINT value="DC 0 AC 1"}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l9 lab=la_lint}
C {devices/gnd.sym} 260 30 0 0 {name=l10 lab=0}
C {ind_w8_s2p1_d86p56_n2.sym} -280 160 0 0 {name=XLD}
C {devices/lab_pin.sym} -360 150 0 0 {name=l11 lab=la_ld}
C {devices/gnd.sym} -360 170 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -140 160 0 0 {name=VLD value="DC 0 AC 1"}
C {devices/lab_pin.sym} -140 130 0 0 {name=l13 lab=la_ld}
C {devices/gnd.sym} -140 190 0 0 {name=l14 lab=0}
C {ind_w4_s2p1_d94_n4.sym} 120 160 0 0 {name=XCHOKE}
C {devices/lab_pin.sym} 40 150 0 0 {name=l15 lab=la_choke}
C {devices/gnd.sym} 40 170 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 260 160 0 0 {name=VCHOKE value="DC 0 AC 1"}
C {devices/lab_pin.sym} 260 130 0 0 {name=l17 lab=la_choke}
C {devices/gnd.sym} 260 190 0 0 {name=l18 lab=0}
C {ind_w4_s2p1_d36p34_n2.sym} -280 320 0 0 {name=XHALF}
C {devices/lab_pin.sym} -360 310 0 0 {name=l19 lab=la_half}
C {devices/gnd.sym} -360 330 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -140 320 0 0 {name=VHALF value="DC 0 AC 1"}
C {devices/lab_pin.sym} -140 290 0 0 {name=l21 lab=la_half}
C {devices/gnd.sym} -140 350 0 0 {name=l22 lab=0}
C {ind_w6_s2p1_d49p04_n2.sym} 120 320 0 0 {name=XLDEND}
C {devices/lab_pin.sym} 40 310 0 0 {name=l23 lab=la_ldend}
C {devices/gnd.sym} 40 330 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 260 320 0 0 {name=VLDEND value="DC 0 AC 1"}
C {devices/lab_pin.sym} 260 290 0 0 {name=l25 lab=la_ldend}
C {devices/gnd.sym} 260 350 0 0 {name=l26 lab=0}
C {devices/code_shown.sym} -400 440 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
* tie the cells' substrate node to ground: the block's substrate rings hold it there
.global sub!
.control
set num_threads=1
* sweep 1 to 100 GHz in 1 GHz steps: 1, 5, 10 and 20 GHz are sweep points
ac lin 100 1g 100g
set wr_singlescale
set wr_vecnames
wrdata ind_ac.txt i(vlg) i(vlint) i(vld) i(vchoke) i(vhalf) i(vldend)
.endc
"}
