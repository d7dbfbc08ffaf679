v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror bench: output current of each drawn current mirror after extraction against the same mirror of bare kit devices
By hand: signoff sim signoff/primitives.toml mirror --corner typical} -420 -460 0 0 0.3 0.3 {}
T {Copy the one swept reference current into the other three mirrors.} -420 -370 0 0 0.25 0.25 {}
T {Beside each drawn mirror the same mirror of bare kit devices: reference and outputs, no dummies.} -420 -340 0 0 0.25 0.25 {}
T {active-split gate-line bias, 2:120} -420 -230 0 0 0.25 0.25 {}
T {dual-feed gate bias, 2:84} -420 220 0 0 0.25 0.25 {}
N -360 -20 -360 30 {}
N -360 30 -140 30 {}
N -260 50 -140 50 {}
N -260 50 -260 90 {}
N -160 70 -140 70 {}
N -160 70 -160 90 {}
N -160 90 -140 90 {}
N -360 -110 -360 -80 {}
N 140 -20 140 10 {}
N 140 10 140 30 {}
N 140 10 220 10 {}
N 220 10 220 60 {}
N 180 60 220 60 {}
N 220 60 400 60 {}
N 135 60 140 60 {}
N 135 60 135 90 {}
N 135 90 140 90 {}
N 140 90 140 110 {}
N 440 -10 440 30 {}
N 440 -10 600 -10 {}
N 600 -10 600 30 {}
N 440 60 445 60 {}
N 445 60 445 90 {}
N 440 90 445 90 {}
N 440 90 440 110 {}
N -360 340 -360 390 {}
N -360 390 -140 390 {}
N -260 410 -140 410 {}
N -260 410 -260 450 {}
N -160 430 -140 430 {}
N -160 430 -160 450 {}
N -160 450 -140 450 {}
N 140 340 140 370 {}
N 140 370 140 390 {}
N 140 370 220 370 {}
N 220 370 220 420 {}
N 180 420 220 420 {}
N 220 420 400 420 {}
N 135 420 140 420 {}
N 135 420 135 450 {}
N 135 450 140 450 {}
N 140 450 140 470 {}
N 440 350 440 390 {}
N 440 350 600 350 {}
N 600 350 600 390 {}
N 440 420 445 420 {}
N 445 420 445 450 {}
N 440 450 445 450 {}
N 440 450 440 470 {}
C {devices/isource.sym} -360 -140 0 0 {name=IREF value="DC 0"}
C {devices/vsource.sym} -360 -50 0 0 {name=VSENSE value="DC 0"}
C {devices/cccs.sym} 140 -50 0 0 {name=FAS_BARE vnam=VSENSE value=1}
C {devices/cccs.sym} -360 310 0 0 {name=FDF vnam=VSENSE value=1}
C {devices/cccs.sym} 140 310 0 0 {name=FDF_BARE vnam=VSENSE value=1}
C {mirror_2to120_w1p25_l0p13.sym} -80 60 0 0 {name=Xas}
C {devices/vsource.sym} -260 120 0 0 {name=VOUT_AS value="DC \{vdd\}"}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 60 0 1 {name=RAS
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 420 60 0 0 {name=OAS
l=0.13u
w=12.5u
ng=10
m=12
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/vsource.sym} 600 60 0 0 {name=VOUT_AS_BARE value="DC \{vdd\}"}
C {mirror_2to84_w1p25_l0p13.sym} -80 420 0 0 {name=Xdf}
C {devices/vsource.sym} -260 480 0 0 {name=VOUT_DF value="DC \{vdd\}"}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 160 420 0 1 {name=RDF
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 420 420 0 0 {name=ODF
l=0.13u
w=17.5u
ng=14
m=6
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/vsource.sym} 600 420 0 0 {name=VOUT_DF_BARE value="DC \{vdd\}"}
C {devices/code_shown.sym} -420 620 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep IREF over the one point 286 uA, the power split's reference current: a dc run gives
* wrdata a scale to write, where op gives none
dc IREF 286u 286u 1u
set wr_singlescale
set wr_vecnames
wrdata mirror_dc.txt i(vout_as) i(vout_as_bare) i(vout_df) i(vout_df_bare)
.endc
"}
C {devices/lab_wire.sym} -240 30 0 0 {name=l4 lab=iref_as}
C {devices/lab_pin.sym} -260 70 0 0 {name=l12 lab=out_as}
C {devices/gnd.sym} -260 150 0 0 {name=l1 lab=0}
C {devices/gnd.sym} -160 90 0 0 {name=l5 lab=0}
C {devices/gnd.sym} -360 -170 2 0 {name=l7 lab=0}
C {devices/lab_pin.sym} -360 -95 0 0 {name=l2 lab=sense}
C {devices/gnd.sym} 140 -80 2 0 {name=l9 lab=0}
C {devices/lab_wire.sym} 340 60 0 0 {name=l6 lab=iref_as_bare}
C {devices/gnd.sym} 140 110 0 0 {name=l13 lab=0}
C {devices/lab_wire.sym} 540 -10 0 0 {name=l20 lab=out_as_bare}
C {devices/gnd.sym} 600 90 0 0 {name=l15 lab=0}
C {devices/gnd.sym} 440 110 0 0 {name=l18 lab=0}
C {devices/lab_wire.sym} -240 390 0 0 {name=l8 lab=iref_df}
C {devices/lab_pin.sym} -260 430 0 0 {name=l25 lab=out_df}
C {devices/gnd.sym} -260 510 0 0 {name=l21 lab=0}
C {devices/gnd.sym} -160 450 0 0 {name=l23 lab=0}
C {devices/gnd.sym} -360 280 2 0 {name=l26 lab=0}
C {devices/gnd.sym} 140 280 2 0 {name=l28 lab=0}
C {devices/lab_wire.sym} 340 420 0 0 {name=l10 lab=iref_df_bare}
C {devices/gnd.sym} 140 470 0 0 {name=l31 lab=0}
C {devices/lab_wire.sym} 540 350 0 0 {name=l33 lab=out_df_bare}
C {devices/gnd.sym} 600 450 0 0 {name=l34 lab=0}
C {devices/gnd.sym} 440 470 0 0 {name=l36 lab=0}
