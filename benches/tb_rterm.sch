v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rterm bench: drawn rppd cells against the bare kit rppd
By hand: signoff sim signoff/primitives.toml rterm --corner typical} -520 -400 0 0 0.3 0.3 {}
T {Force one voltage on every resistor, each through a 0 V source that reads its current.
Pair each drawn cell with the bare kit rppd of its w and l, whose body goes to ground as the
extraction ties the cell's substrate.} -520 -320 0 0 0.25 0.25 {}
T {input gate-line termination, 50 ohm: w 12 um, l 2.04 um} -400 -100 0 0 0.25 0.25 {}
T {idle drain-line termination, 110 ohm: w 6 um, l 2.275 um} -400 120 0 0 0.25 0.25 {}
T {dual-feed gate bias, 5 kohm: w 2 um, l 38.42 um} -400 340 0 0 0.25 0.25 {}
T {centre of the dual-feed drain line, 150 ohm: w 6 um, l 3.2 um} -400 560 0 0 0.25 0.25 {}
N -520 -160 -520 -130 {}
N -520 -160 -440 -160 {}
N -440 -160 -440 70 {}
N -440 70 -300 70 {}
N -300 50 -300 70 {}
N -300 -10 -120 -10 {}
N -140 10 -120 10 {}
N -300 70 100 70 {}
N 100 50 100 70 {}
N 100 -50 100 -10 {}
N 100 -50 220 -50 {}
N 220 -50 220 -30 {}
N 220 30 220 50 {}
N -440 70 -440 290 {}
N -440 290 -300 290 {}
N -300 270 -300 290 {}
N -300 210 -120 210 {}
N -140 230 -120 230 {}
N -300 290 100 290 {}
N 100 270 100 290 {}
N 100 170 100 210 {}
N 100 170 220 170 {}
N 220 170 220 190 {}
N 220 250 220 270 {}
N -440 290 -440 510 {}
N -440 510 -300 510 {}
N -300 490 -300 510 {}
N -300 430 -120 430 {}
N -140 450 -120 450 {}
N -300 510 100 510 {}
N 100 490 100 510 {}
N 100 390 100 430 {}
N 100 390 220 390 {}
N 220 390 220 410 {}
N 220 470 220 490 {}
N -440 510 -440 730 {}
N -440 730 -300 730 {}
N -300 710 -300 730 {}
N -300 650 -120 650 {}
N -140 670 -120 670 {}
N -300 730 100 730 {}
N 100 710 100 730 {}
N 100 610 100 650 {}
N 100 610 220 610 {}
N 220 610 220 630 {}
N 220 690 220 710 {}
C {devices/vsource.sym} -520 -100 0 0 {name=VF value="DC 0"}
C {rppd_w12_l2p04.sym} -60 0 0 0 {name=Xw12}
C {devices/vsource.sym} -300 20 2 1 {name=VDw12 value="DC 0"}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=Bw12
w=12u
l=2.04u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/vsource.sym} 100 20 2 1 {name=VBw12 value="DC 0"}
C {rppd_w6_l2p275.sym} -60 220 0 0 {name=Xw6}
C {devices/vsource.sym} -300 240 2 1 {name=VDw6 value="DC 0"}
C {sg13g2_pr/rppd.sym} 220 220 0 0 {name=Bw6
w=6u
l=2.275u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/vsource.sym} 100 240 2 1 {name=VBw6 value="DC 0"}
C {rppd_w2_l38p42.sym} -60 440 0 0 {name=Xw2}
C {devices/vsource.sym} -300 460 2 1 {name=VDw2 value="DC 0"}
C {sg13g2_pr/rppd.sym} 220 440 0 0 {name=Bw2
w=2u
l=38.42u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/vsource.sym} 100 460 2 1 {name=VBw2 value="DC 0"}
C {rppd_w6_l3p2.sym} -60 660 0 0 {name=Xw6l3p2}
C {devices/vsource.sym} -300 680 2 1 {name=VDw6l3p2 value="DC 0"}
C {sg13g2_pr/rppd.sym} 220 660 0 0 {name=Bw6l3p2
w=6u
l=3.2u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/vsource.sym} 100 680 2 1 {name=VBw6l3p2 value="DC 0"}
C {devices/code_shown.sym} -520 860 0 0 {name=control only_toplevel=true
value="* default for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep two points through zero: the chord dV/dI holds no offset, and 10 mV is too little for
* the model's velocity saturation and depletion terms to count
dc VF -10m 10m 20m
* write to a bare name: it lands in the run's folder, which the post reads as $SIGNOFF_DIR
set wr_singlescale
set wr_vecnames
wrdata rterm_dc.txt v(f) i(vdw12) i(vbw12) i(vdw6) i(vbw6) i(vdw2) i(vbw2) i(vdw6l3p2) i(vbw6l3p2)
.endc
"}
C {devices/gnd.sym} -520 -70 0 0 {name=l2 lab=0}
C {devices/lab_wire.sym} -480 -160 0 0 {name=l1 lab=f}
C {devices/lab_wire.sym} -180 -10 0 0 {name=l3 lab=dw12}
C {devices/gnd.sym} -140 10 0 0 {name=l4 lab=0}
C {devices/lab_wire.sym} 160 -50 0 0 {name=l7 lab=bw12}
C {devices/gnd.sym} 220 50 0 0 {name=l8 lab=0}
C {devices/lab_wire.sym} -180 210 0 0 {name=l11 lab=dw6}
C {devices/gnd.sym} -140 230 0 0 {name=l12 lab=0}
C {devices/lab_wire.sym} 160 170 0 0 {name=l15 lab=bw6}
C {devices/gnd.sym} 220 270 0 0 {name=l16 lab=0}
C {devices/lab_wire.sym} -180 430 0 0 {name=l19 lab=dw2}
C {devices/gnd.sym} -140 450 0 0 {name=l20 lab=0}
C {devices/lab_wire.sym} 160 390 0 0 {name=l23 lab=bw2}
C {devices/gnd.sym} 220 490 0 0 {name=l24 lab=0}
C {devices/lab_wire.sym} -180 650 0 0 {name=l27 lab=dw6l3p2}
C {devices/gnd.sym} -140 670 0 0 {name=l28 lab=0}
C {devices/lab_wire.sym} 160 610 0 0 {name=l31 lab=bw6l3p2}
C {devices/gnd.sym} 220 710 0 0 {name=l32 lab=0}
