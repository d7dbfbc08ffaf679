v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mos bench: fT of the drawn MOS cells after extraction against the bare kit device of the same size
By hand: signoff sim signoff/primitives.toml mos --corner typical} -420 -420 0 0 0.3 0.3 {}
T {Drive each gate with DC plus AC and hold each drain at vdd: h21 = i(drain)/i(gate) at AC short.
Each row holds the drawn cell, the bare device, and the same transistor finger by finger as the
extraction writes it (ng 1, pre_layout 0) with no wiring: drawn over it is the wiring's cost alone,
printed and unjudged.
Leave junction areas to the kit (as=0): the extraction's shared-diffusion as, ad, ps, pd move fT
by under 0.5 % (scratch run, typical), through the rfmode model's junction resistors rjunso, rjundo.} -420 -340 0 0 0.25 0.25 {}
T {active-split device: 10 fingers x 1.25 um, m = 3} -420 -130 0 0 0.25 0.25 {}
T {XW10 (in the code block): ng 1, m 30} 560 -70 0 0 0.2 0.2 {}
T {dual-feed device: 14 fingers x 1.25 um, m = 3} -420 170 0 0 0.25 0.25 {}
T {XW14 (in the code block): ng 1, m 42} 560 230 0 0 0.2 0.2 {}
N -320 -30 -320 30 {}
N -320 -30 -60 -30 {}
N -200 -10 -200 30 {}
N -200 -10 -60 -10 {}
N -80 10 -60 10 {}
N -80 10 -80 30 {}
N -80 30 -60 30 {}
N 140 0 140 30 {}
N 140 0 220 0 {}
N 260 -70 260 -30 {}
N 260 -70 420 -70 {}
N 420 -70 420 -10 {}
N 260 0 265 0 {}
N 265 0 265 30 {}
N 260 30 265 30 {}
N 260 30 260 50 {}
N -320 270 -320 330 {}
N -320 270 -60 270 {}
N -200 290 -200 330 {}
N -200 290 -60 290 {}
N -80 310 -60 310 {}
N -80 310 -80 330 {}
N -80 330 -60 330 {}
N 140 300 140 330 {}
N 140 300 220 300 {}
N 260 230 260 270 {}
N 260 230 420 230 {}
N 420 230 420 290 {}
N 260 300 265 300 {}
N 265 300 265 330 {}
N 260 330 265 330 {}
N 260 330 260 350 {}
C {nmos_f10_w1p25_l0p13_m3.sym} 0 0 0 0 {name=Xf10}
C {devices/vsource.sym} -320 60 0 0 {name=VDf10 value="DC \{vdd\}"}
C {devices/vsource.sym} -200 60 0 0 {name=VGf10 value="DC \{vgs_v\} AC 1"}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 240 0 0 0 {name=B10
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/vsource.sym} 420 20 0 0 {name=VDb10 value="DC \{vdd\}"}
C {devices/vsource.sym} 140 60 0 0 {name=VGb10 value="DC \{vgs_v\} AC 1"}
C {devices/vsource.sym} 580 20 0 0 {name=VDw10 value="DC \{vdd\}"}
C {devices/vsource.sym} 720 20 0 0 {name=VGw10 value="DC \{vgs_v\} AC 1"}
C {nmos_f14_w1p25_l0p13_m3.sym} 0 300 0 0 {name=Xf14}
C {devices/vsource.sym} -320 360 0 0 {name=VDf14 value="DC \{vdd\}"}
C {devices/vsource.sym} -200 360 0 0 {name=VGf14 value="DC \{vgs_v\} AC 1"}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 240 300 0 0 {name=B14
l=0.13u
w=17.5u
ng=14
m=3
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/vsource.sym} 420 320 0 0 {name=VDb14 value="DC \{vdd\}"}
C {devices/vsource.sym} 140 360 0 0 {name=VGb14 value="DC \{vgs_v\} AC 1"}
C {devices/vsource.sym} 580 320 0 0 {name=VDw14 value="DC \{vdd\}"}
C {devices/vsource.sym} 720 320 0 0 {name=VGw14 value="DC \{vgs_v\} AC 1"}
C {devices/code_shown.sym} -420 520 0 0 {name=control only_toplevel=true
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
C {devices/lab_pin.sym} -320 0 0 0 {name=l1 lab=d10}
C {devices/lab_pin.sym} -200 10 0 0 {name=l2 lab=g10}
C {devices/gnd.sym} -320 90 0 0 {name=l3 lab=0}
C {devices/gnd.sym} -200 90 0 0 {name=l5 lab=0}
C {devices/gnd.sym} -80 30 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 140 0 0 0 {name=l8 lab=gb10}
C {devices/gnd.sym} 140 90 0 0 {name=l10 lab=0}
C {devices/lab_wire.sym} 340 -70 0 0 {name=l9 lab=db10}
C {devices/gnd.sym} 420 50 0 0 {name=l12 lab=0}
C {devices/gnd.sym} 260 50 0 0 {name=l14 lab=0}
C {devices/lab_pin.sym} 580 -10 0 0 {name=l15 lab=dw10}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l17 lab=gw10}
C {devices/gnd.sym} 580 50 0 0 {name=l16 lab=0}
C {devices/gnd.sym} 720 50 0 0 {name=l18 lab=0}
C {devices/lab_pin.sym} -320 300 0 0 {name=l19 lab=d14}
C {devices/lab_pin.sym} -200 310 0 0 {name=l20 lab=g14}
C {devices/gnd.sym} -320 390 0 0 {name=l21 lab=0}
C {devices/gnd.sym} -200 390 0 0 {name=l23 lab=0}
C {devices/gnd.sym} -80 330 0 0 {name=l25 lab=0}
C {devices/lab_pin.sym} 140 300 0 0 {name=l26 lab=gb14}
C {devices/gnd.sym} 140 390 0 0 {name=l28 lab=0}
C {devices/lab_wire.sym} 340 230 0 0 {name=l27 lab=db14}
C {devices/gnd.sym} 420 350 0 0 {name=l30 lab=0}
C {devices/gnd.sym} 260 350 0 0 {name=l32 lab=0}
C {devices/lab_pin.sym} 580 290 0 0 {name=l33 lab=dw14}
C {devices/lab_pin.sym} 720 290 0 0 {name=l35 lab=gw14}
C {devices/gnd.sym} 580 350 0 0 {name=l34 lab=0}
C {devices/gnd.sym} 720 350 0 0 {name=l36 lab=0}
