v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmim bench: capacitance of the drawn cmim arrays at 1 GHz against the bare kit cap_cmim of the same area
By hand: signoff sim signoff/primitives.toml cmim --corner typical} -400 -420 0 0 0.3 0.3 {}
T {Drive each bottom plate (MINUS) and hold each top plate (PLUS) at AC ground through VP: i(VP) is
the current through the capacitor alone, and the driving source's also carries the bottom
plate's shunt to substrate, which the post script prints apart.
Beside each cell one bare cap_cmim of the cell's total MIM area, its units side by side.} -400 -330 0 0 0.25 0.25 {}
T {coupling capacitor C_C: 1 x 1 unit of 18.2 x 18.2 um} -400 -100 0 0 0.25 0.25 {}
T {DC block: 2 x 2 units of 28.8 x 28.8 um} -400 140 0 0 0.25 0.25 {}
T {supply decoupling capacitor: 2 x 2 units of 40.8 x 40.8 um} -400 380 0 0 0.25 0.25 {}
N -340 -10 -360 -10 {lab=pcc}
N -340 10 -360 10 {lab=mcc}
N -340 230 -360 230 {lab=pblock}
N -340 250 -360 250 {lab=mblock}
N -340 470 -360 470 {lab=pdecap}
N -340 490 -360 490 {lab=mdecap}
C {cmim_w18p2_l18p2_r1_c1.sym} -280 0 0 0 {name=Xcc}
C {devices/lab_pin.sym} -360 -10 0 0 {name=l1 lab=pcc}
C {devices/lab_pin.sym} -360 10 0 0 {name=l2 lab=mcc}
C {devices/vsource.sym} -160 0 0 0 {name=VPcc value="DC 0"}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l3 lab=pcc}
C {devices/gnd.sym} -160 30 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -60 0 0 0 {name=VMcc value="DC 0 AC 1"}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l5 lab=mcc}
C {devices/gnd.sym} -60 30 0 0 {name=l6 lab=0}
C {sg13g2_pr/cap_cmim.sym} 160 0 0 0 {name=Bcc
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l7 lab=pbcc}
C {devices/lab_pin.sym} 160 30 0 0 {name=l8 lab=mbcc}
C {devices/vsource.sym} 300 0 0 0 {name=VPBcc value="DC 0"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l9 lab=pbcc}
C {devices/gnd.sym} 300 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=VMBcc value="DC 0 AC 1"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l11 lab=mbcc}
C {devices/gnd.sym} 400 30 0 0 {name=l12 lab=0}
C {cmim_w28p8_l28p8_r2_c2.sym} -280 240 0 0 {name=Xblock}
C {devices/lab_pin.sym} -360 230 0 0 {name=l13 lab=pblock}
C {devices/lab_pin.sym} -360 250 0 0 {name=l14 lab=mblock}
C {devices/vsource.sym} -160 240 0 0 {name=VPblock value="DC 0"}
C {devices/lab_pin.sym} -160 210 0 0 {name=l15 lab=pblock}
C {devices/gnd.sym} -160 270 0 0 {name=l16 lab=0}
C {devices/vsource.sym} -60 240 0 0 {name=VMblock value="DC 0 AC 1"}
C {devices/lab_pin.sym} -60 210 0 0 {name=l17 lab=mblock}
C {devices/gnd.sym} -60 270 0 0 {name=l18 lab=0}
C {sg13g2_pr/cap_cmim.sym} 160 240 0 0 {name=Bblock
model=cap_cmim
w=57.6u
l=57.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 210 0 0 {name=l19 lab=pbblock}
C {devices/lab_pin.sym} 160 270 0 0 {name=l20 lab=mbblock}
C {devices/vsource.sym} 300 240 0 0 {name=VPBblock value="DC 0"}
C {devices/lab_pin.sym} 300 210 0 0 {name=l21 lab=pbblock}
C {devices/gnd.sym} 300 270 0 0 {name=l22 lab=0}
C {devices/vsource.sym} 400 240 0 0 {name=VMBblock value="DC 0 AC 1"}
C {devices/lab_pin.sym} 400 210 0 0 {name=l23 lab=mbblock}
C {devices/gnd.sym} 400 270 0 0 {name=l24 lab=0}
C {cmim_w40p8_l40p8_r2_c2.sym} -280 480 0 0 {name=Xdecap}
C {devices/lab_pin.sym} -360 470 0 0 {name=l25 lab=pdecap}
C {devices/lab_pin.sym} -360 490 0 0 {name=l26 lab=mdecap}
C {devices/vsource.sym} -160 480 0 0 {name=VPdecap value="DC 0"}
C {devices/lab_pin.sym} -160 450 0 0 {name=l27 lab=pdecap}
C {devices/gnd.sym} -160 510 0 0 {name=l28 lab=0}
C {devices/vsource.sym} -60 480 0 0 {name=VMdecap value="DC 0 AC 1"}
C {devices/lab_pin.sym} -60 450 0 0 {name=l29 lab=mdecap}
C {devices/gnd.sym} -60 510 0 0 {name=l30 lab=0}
C {sg13g2_pr/cap_cmim.sym} 160 480 0 0 {name=Bdecap
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 160 450 0 0 {name=l31 lab=pbdecap}
C {devices/lab_pin.sym} 160 510 0 0 {name=l32 lab=mbdecap}
C {devices/vsource.sym} 300 480 0 0 {name=VPBdecap value="DC 0"}
C {devices/lab_pin.sym} 300 450 0 0 {name=l33 lab=pbdecap}
C {devices/gnd.sym} 300 510 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 400 480 0 0 {name=VMBdecap value="DC 0 AC 1"}
C {devices/lab_pin.sym} 400 450 0 0 {name=l35 lab=mbdecap}
C {devices/gnd.sym} 400 510 0 0 {name=l36 lab=0}
C {devices/code_shown.sym} -400 620 0 0 {name=control only_toplevel=true
value="* a default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* 10 points a decade from 100 MHz to 10 GHz: 1 GHz is a sweep point, which the post script reads
ac dec 10 100meg 10g
* a bare file name lands in the run's folder, where the post script reads it
set wr_singlescale
set wr_vecnames
wrdata cmim_ac.txt i(vpcc) i(vmcc) i(vpbcc) i(vpblock) i(vmblock) i(vpbblock) i(vpdecap) i(vmdecap) i(vpbdecap)
.endc
"}
