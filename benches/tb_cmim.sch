v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmim bench: capacitance of the drawn cmim arrays at 1 GHz against the bare kit cap_cmim of the same area
By hand: signoff sim signoff/primitives.toml cmim --corner typical} -420 -400 0 0 0.3 0.3 {}
T {Drive each bottom plate (MINUS) and hold each top plate (PLUS) at AC ground through VP: i(VP) is
the current through the capacitor alone, and the driving source's also carries the bottom
plate's shunt to substrate, which the post script prints apart.
Beside each cell one bare cap_cmim of the cell's total MIM area, its units side by side.} -420 -320 0 0 0.25 0.25 {}
T {coupling capacitor C_C: 1 x 1 unit of 18.2 x 18.2 um} -420 -120 0 0 0.25 0.25 {}
T {DC block: 2 x 2 units of 28.8 x 28.8 um} -420 160 0 0 0.25 0.25 {}
T {supply decoupling capacitor: 2 x 2 units of 40.8 x 40.8 um} -420 440 0 0 0.25 0.25 {}
N -320 -10 -320 50 {}
N -320 -10 -60 -10 {}
N -200 10 -200 50 {}
N -200 10 -60 10 {}
N 300 50 300 70 {}
N 300 50 440 50 {}
N 440 30 440 50 {}
N 440 -50 440 -30 {}
N 440 -50 600 -50 {}
N 600 -50 600 -10 {}
N -320 270 -320 330 {}
N -320 270 -60 270 {}
N -200 290 -200 330 {}
N -200 290 -60 290 {}
N 300 330 300 350 {}
N 300 330 440 330 {}
N 440 310 440 330 {}
N 440 230 440 250 {}
N 440 230 600 230 {}
N 600 230 600 270 {}
N -320 550 -320 610 {}
N -320 550 -60 550 {}
N -200 570 -200 610 {}
N -200 570 -60 570 {}
N 300 610 300 630 {}
N 300 610 440 610 {}
N 440 590 440 610 {}
N 440 510 440 530 {}
N 440 510 600 510 {}
N 600 510 600 550 {}
C {cmim_w18p2_l18p2_r1_c1.sym} 0 0 0 0 {name=Xcc}
C {devices/vsource.sym} -320 80 0 0 {name=VPcc value="DC 0"}
C {devices/vsource.sym} -200 80 0 0 {name=VMcc value="DC 0 AC 1"}
C {sg13g2_pr/cap_cmim.sym} 440 0 0 0 {name=Bcc
model=cap_cmim
w=18.2u
l=18.2u
m=1
spiceprefix=X}
C {devices/vsource.sym} 600 20 0 0 {name=VPBcc value="DC 0"}
C {devices/vsource.sym} 300 100 0 0 {name=VMBcc value="DC 0 AC 1"}
C {cmim_w28p8_l28p8_r2_c2.sym} 0 280 0 0 {name=Xblock}
C {devices/vsource.sym} -320 360 0 0 {name=VPblock value="DC 0"}
C {devices/vsource.sym} -200 360 0 0 {name=VMblock value="DC 0 AC 1"}
C {sg13g2_pr/cap_cmim.sym} 440 280 0 0 {name=Bblock
model=cap_cmim
w=57.6u
l=57.6u
m=1
spiceprefix=X}
C {devices/vsource.sym} 600 300 0 0 {name=VPBblock value="DC 0"}
C {devices/vsource.sym} 300 380 0 0 {name=VMBblock value="DC 0 AC 1"}
C {cmim_w40p8_l40p8_r2_c2.sym} 0 560 0 0 {name=Xdecap}
C {devices/vsource.sym} -320 640 0 0 {name=VPdecap value="DC 0"}
C {devices/vsource.sym} -200 640 0 0 {name=VMdecap value="DC 0 AC 1"}
C {sg13g2_pr/cap_cmim.sym} 440 560 0 0 {name=Bdecap
model=cap_cmim
w=81.6u
l=81.6u
m=1
spiceprefix=X}
C {devices/vsource.sym} 600 580 0 0 {name=VPBdecap value="DC 0"}
C {devices/vsource.sym} 300 660 0 0 {name=VMBdecap value="DC 0 AC 1"}
C {devices/code_shown.sym} -420 800 0 0 {name=control only_toplevel=true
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
C {devices/lab_pin.sym} -320 20 0 0 {name=l1 lab=pcc}
C {devices/lab_pin.sym} -200 30 0 0 {name=l2 lab=mcc}
C {devices/gnd.sym} -320 110 0 0 {name=l4 lab=0}
C {devices/gnd.sym} -200 110 0 0 {name=l6 lab=0}
C {devices/lab_wire.sym} 380 50 0 0 {name=l8 lab=mbcc}
C {devices/lab_wire.sym} 520 -50 0 0 {name=l7 lab=pbcc}
C {devices/gnd.sym} 300 130 0 0 {name=l10 lab=0}
C {devices/gnd.sym} 600 50 0 0 {name=l12 lab=0}
C {devices/lab_pin.sym} -320 300 0 0 {name=l13 lab=pblock}
C {devices/lab_pin.sym} -200 310 0 0 {name=l14 lab=mblock}
C {devices/gnd.sym} -320 390 0 0 {name=l16 lab=0}
C {devices/gnd.sym} -200 390 0 0 {name=l18 lab=0}
C {devices/lab_wire.sym} 380 330 0 0 {name=l20 lab=mbblock}
C {devices/lab_wire.sym} 520 230 0 0 {name=l19 lab=pbblock}
C {devices/gnd.sym} 300 410 0 0 {name=l22 lab=0}
C {devices/gnd.sym} 600 330 0 0 {name=l24 lab=0}
C {devices/lab_pin.sym} -320 580 0 0 {name=l25 lab=pdecap}
C {devices/lab_pin.sym} -200 590 0 0 {name=l26 lab=mdecap}
C {devices/gnd.sym} -320 670 0 0 {name=l28 lab=0}
C {devices/gnd.sym} -200 670 0 0 {name=l30 lab=0}
C {devices/lab_wire.sym} 380 610 0 0 {name=l32 lab=mbdecap}
C {devices/lab_wire.sym} 520 510 0 0 {name=l31 lab=pbdecap}
C {devices/gnd.sym} 300 690 0 0 {name=l34 lab=0}
C {devices/gnd.sym} 600 610 0 0 {name=l36 lab=0}
