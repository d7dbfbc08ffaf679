v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rterm bench: drawn rppd cells against the bare kit rppd
By hand: signoff sim signoff/primitives.toml rterm --corner typical} -400 -420 0 0 0.3 0.3 {}
T {Force one voltage on every resistor, each through a 0 V source that reads its current.
Pair each drawn cell with the bare kit rppd of its w and l, whose body goes to ground as the
extraction ties the cell's substrate.} -400 -330 0 0 0.25 0.25 {}
T {input gate-line termination, 50 ohm: w 12 um, l 2.04 um} -400 -90 0 0 0.25 0.25 {}
T {idle drain-line termination, 110 ohm: w 6 um, l 2.275 um} -400 130 0 0 0.25 0.25 {}
T {dual-feed gate bias, 5 kohm: w 2 um, l 38.42 um} -400 350 0 0 0.25 0.25 {}
T {centre of the dual-feed drain line, 150 ohm: w 6 um, l 3.2 um} -400 570 0 0 0.25 0.25 {}
N -340 -10 -360 -10 {lab=dw12}
N -340 10 -360 10 {lab=0}
N -340 210 -360 210 {lab=dw6}
N -340 230 -360 230 {lab=0}
N -340 430 -360 430 {lab=dw2}
N -340 450 -360 450 {lab=0}
N -340 650 -360 650 {lab=dw6l3p2}
N -340 670 -360 670 {lab=0}
C {devices/vsource.sym} -360 -200 0 0 {name=VF value="DC 0"}
C {devices/lab_pin.sym} -360 -230 0 0 {name=l1 lab=f}
C {devices/gnd.sym} -360 -170 0 0 {name=l2 lab=0}
C {rppd_w12_l2p04.sym} -280 0 0 0 {name=Xw12}
C {devices/lab_pin.sym} -360 -10 0 0 {name=l3 lab=dw12}
C {devices/gnd.sym} -360 10 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -160 0 0 0 {name=VDw12 value="DC 0"}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l5 lab=f}
C {devices/lab_pin.sym} -160 30 0 0 {name=l6 lab=dw12}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Bw12
w=12u
l=2.04u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 lab=bw12}
C {devices/gnd.sym} 0 30 0 0 {name=l8 lab=0}
C {devices/vsource.sym} 220 0 0 0 {name=VBw12 value="DC 0"}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=f}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=bw12}
C {rppd_w6_l2p275.sym} -280 220 0 0 {name=Xw6}
C {devices/lab_pin.sym} -360 210 0 0 {name=l11 lab=dw6}
C {devices/gnd.sym} -360 230 0 0 {name=l12 lab=0}
C {devices/vsource.sym} -160 220 0 0 {name=VDw6 value="DC 0"}
C {devices/lab_pin.sym} -160 190 0 0 {name=l13 lab=f}
C {devices/lab_pin.sym} -160 250 0 0 {name=l14 lab=dw6}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=Bw6
w=6u
l=2.275u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l15 lab=bw6}
C {devices/gnd.sym} 0 250 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 220 220 0 0 {name=VBw6 value="DC 0"}
C {devices/lab_pin.sym} 220 190 0 0 {name=l17 lab=f}
C {devices/lab_pin.sym} 220 250 0 0 {name=l18 lab=bw6}
C {rppd_w2_l38p42.sym} -280 440 0 0 {name=Xw2}
C {devices/lab_pin.sym} -360 430 0 0 {name=l19 lab=dw2}
C {devices/gnd.sym} -360 450 0 0 {name=l20 lab=0}
C {devices/vsource.sym} -160 440 0 0 {name=VDw2 value="DC 0"}
C {devices/lab_pin.sym} -160 410 0 0 {name=l21 lab=f}
C {devices/lab_pin.sym} -160 470 0 0 {name=l22 lab=dw2}
C {sg13g2_pr/rppd.sym} 0 440 0 0 {name=Bw2
w=2u
l=38.42u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l23 lab=bw2}
C {devices/gnd.sym} 0 470 0 0 {name=l24 lab=0}
C {devices/vsource.sym} 220 440 0 0 {name=VBw2 value="DC 0"}
C {devices/lab_pin.sym} 220 410 0 0 {name=l25 lab=f}
C {devices/lab_pin.sym} 220 470 0 0 {name=l26 lab=bw2}
C {rppd_w6_l3p2.sym} -280 660 0 0 {name=Xw6l3p2}
C {devices/lab_pin.sym} -360 650 0 0 {name=l27 lab=dw6l3p2}
C {devices/gnd.sym} -360 670 0 0 {name=l28 lab=0}
C {devices/vsource.sym} -160 660 0 0 {name=VDw6l3p2 value="DC 0"}
C {devices/lab_pin.sym} -160 630 0 0 {name=l29 lab=f}
C {devices/lab_pin.sym} -160 690 0 0 {name=l30 lab=dw6l3p2}
C {sg13g2_pr/rppd.sym} 0 660 0 0 {name=Bw6l3p2
w=6u
l=3.2u
model=rppd
body=0
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l31 lab=bw6l3p2}
C {devices/gnd.sym} 0 690 0 0 {name=l32 lab=0}
C {devices/vsource.sym} 220 660 0 0 {name=VBw6l3p2 value="DC 0"}
C {devices/lab_pin.sym} 220 630 0 0 {name=l33 lab=f}
C {devices/lab_pin.sym} 220 690 0 0 {name=l34 lab=bw6l3p2}
C {devices/code_shown.sym} -400 820 0 0 {name=control only_toplevel=true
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
