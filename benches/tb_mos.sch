v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mos bench: fT of the drawn MOS cells after extraction against the bare kit device of the same size
By hand: signoff sim signoff/primitives.toml mos --corner typical} -400 -420 0 0 0.3 0.3 {}
T {Drive each gate with DC plus AC and hold each drain at vdd: h21 = i(drain)/i(gate) at AC short.
Each row holds the drawn cell, the bare device, and the same transistor finger by finger as the
extraction writes it (ng 1, pre_layout 0) with no wiring: drawn over it is the wiring's cost alone,
printed and unjudged.
Leave junction areas to the kit (as=0): the extraction's shared-diffusion as, ad, ps, pd move fT
by under 0.5 % (scratch run, typical), through the rfmode model's junction resistors rjunso, rjundo.} -400 -330 0 0 0.25 0.25 {}
T {active-split device: 10 fingers x 1.25 um, m = 3} -400 -100 0 0 0.25 0.25 {}
T {XW10 (in the code block): ng 1, m 30} 520 -70 0 0 0.2 0.2 {}
T {dual-feed device: 14 fingers x 1.25 um, m = 3} -400 180 0 0 0.25 0.25 {}
T {XW14 (in the code block): ng 1, m 42} 520 210 0 0 0.2 0.2 {}
N -340 -30 -360 -30 {lab=d10}
N -340 -10 -360 -10 {lab=g10}
N -340 10 -360 10 {lab=0}
N -340 30 -360 30 {lab=0}
N -360 10 -360 30 {lab=0}
N 100 -30 100 -50 {lab=db10}
N 100 0 120 0 {lab=0}
N 120 0 120 30 {lab=0}
N 120 30 100 30 {lab=0}
N -340 250 -360 250 {lab=d14}
N -340 270 -360 270 {lab=g14}
N -340 290 -360 290 {lab=0}
N -340 310 -360 310 {lab=0}
N -360 290 -360 310 {lab=0}
N 100 250 100 230 {lab=db14}
N 100 280 120 280 {lab=0}
N 120 280 120 310 {lab=0}
N 120 310 100 310 {lab=0}
C {nmos_f10_w1p25_l0p13_m3.sym} -280 0 0 0 {name=Xf10}
C {devices/lab_pin.sym} -360 -30 0 0 {name=l1 lab=d10}
C {devices/lab_pin.sym} -360 -10 0 0 {name=l2 lab=g10}
C {devices/gnd.sym} -360 30 0 0 {name=l3 lab=0}
C {devices/vsource.sym} -160 0 0 0 {name=VDf10 value="DC \{vdd\}"}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l4 lab=d10}
C {devices/gnd.sym} -160 30 0 0 {name=l5 lab=0}
C {devices/vsource.sym} -60 0 0 0 {name=VGf10 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} -60 -30 0 0 {name=l6 lab=g10}
C {devices/gnd.sym} -60 30 0 0 {name=l7 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 80 0 0 0 {name=B10
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 0 0 0 {name=l8 lab=gb10}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l9 lab=db10}
C {devices/gnd.sym} 100 30 0 0 {name=l10 lab=0}
C {devices/vsource.sym} 300 0 0 0 {name=VDb10 value="DC \{vdd\}"}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l11 lab=db10}
C {devices/gnd.sym} 300 30 0 0 {name=l12 lab=0}
C {devices/vsource.sym} 400 0 0 0 {name=VGb10 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=gb10}
C {devices/gnd.sym} 400 30 0 0 {name=l14 lab=0}
C {devices/vsource.sym} 540 0 0 0 {name=VDw10 value="DC \{vdd\}"}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l15 lab=dw10}
C {devices/gnd.sym} 540 30 0 0 {name=l16 lab=0}
C {devices/vsource.sym} 640 0 0 0 {name=VGw10 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l17 lab=gw10}
C {devices/gnd.sym} 640 30 0 0 {name=l18 lab=0}
C {nmos_f14_w1p25_l0p13_m3.sym} -280 280 0 0 {name=Xf14}
C {devices/lab_pin.sym} -360 250 0 0 {name=l19 lab=d14}
C {devices/lab_pin.sym} -360 270 0 0 {name=l20 lab=g14}
C {devices/gnd.sym} -360 310 0 0 {name=l21 lab=0}
C {devices/vsource.sym} -160 280 0 0 {name=VDf14 value="DC \{vdd\}"}
C {devices/lab_pin.sym} -160 250 0 0 {name=l22 lab=d14}
C {devices/gnd.sym} -160 310 0 0 {name=l23 lab=0}
C {devices/vsource.sym} -60 280 0 0 {name=VGf14 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} -60 250 0 0 {name=l24 lab=g14}
C {devices/gnd.sym} -60 310 0 0 {name=l25 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 80 280 0 0 {name=B14
l=0.13u
w=17.5u
ng=14
m=3
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 280 0 0 {name=l26 lab=gb14}
C {devices/lab_pin.sym} 100 230 0 1 {name=l27 lab=db14}
C {devices/gnd.sym} 100 310 0 0 {name=l28 lab=0}
C {devices/vsource.sym} 300 280 0 0 {name=VDb14 value="DC \{vdd\}"}
C {devices/lab_pin.sym} 300 250 0 0 {name=l29 lab=db14}
C {devices/gnd.sym} 300 310 0 0 {name=l30 lab=0}
C {devices/vsource.sym} 400 280 0 0 {name=VGb14 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} 400 250 0 0 {name=l31 lab=gb14}
C {devices/gnd.sym} 400 310 0 0 {name=l32 lab=0}
C {devices/vsource.sym} 540 280 0 0 {name=VDw14 value="DC \{vdd\}"}
C {devices/lab_pin.sym} 540 250 0 0 {name=l33 lab=dw14}
C {devices/gnd.sym} 540 310 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 640 280 0 0 {name=VGw14 value="DC \{vgs_v\} AC 1"}
C {devices/lab_pin.sym} 640 250 0 0 {name=l35 lab=gw14}
C {devices/gnd.sym} 640 310 0 0 {name=l36 lab=0}
C {devices/code_shown.sym} -400 480 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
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
"}
