v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror bench: output current of each drawn current mirror after extraction against the same mirror of bare kit devices
By hand: signoff sim signoff/primitives.toml mirror --corner typical} -400 -420 0 0 0.3 0.3 {}
T {Copy the one swept reference current into the other three mirrors.} -400 -330 0 0 0.25 0.25 {}
T {Beside each drawn mirror the same mirror of bare kit devices: reference and outputs, no dummies.} -400 -110 0 0 0.25 0.25 {}
T {active-split gate-line bias, 2:120} -400 -40 0 0 0.25 0.25 {}
T {dual-feed gate bias, 2:84} -400 220 0 0 0.25 0.25 {}
N -340 30 -360 30 {lab=iref_as}
N -340 50 -360 50 {lab=out_as}
N -340 70 -360 70 {lab=0}
N -340 90 -360 90 {lab=0}
N -360 70 -360 90 {lab=0}
N 80 30 80 10 {lab=iref_as_bare}
N 80 60 100 60 {lab=0}
N 100 60 100 90 {lab=0}
N 100 90 80 90 {lab=0}
N 360 30 360 10 {lab=out_as_bare}
N 360 60 380 60 {lab=0}
N 380 60 380 90 {lab=0}
N 380 90 360 90 {lab=0}
N -340 290 -360 290 {lab=iref_df}
N -340 310 -360 310 {lab=out_df}
N -340 330 -360 330 {lab=0}
N -340 350 -360 350 {lab=0}
N -360 330 -360 350 {lab=0}
N 80 290 80 270 {lab=iref_df_bare}
N 80 320 100 320 {lab=0}
N 100 320 100 350 {lab=0}
N 100 350 80 350 {lab=0}
N 360 290 360 270 {lab=out_df_bare}
N 360 320 380 320 {lab=0}
N 380 320 380 350 {lab=0}
N 380 350 360 350 {lab=0}
C {devices/isource.sym} -360 -200 0 0 {name=IREF value="DC 0"}
C {devices/gnd.sym} -360 -230 2 0 {name=l1 lab=0}
C {devices/lab_pin.sym} -360 -170 0 0 {name=l2 lab=sense}
C {devices/vsource.sym} -180 -200 0 0 {name=VSENSE value="DC 0"}
C {devices/lab_pin.sym} -180 -230 0 0 {name=l3 lab=sense}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l4 lab=iref_as}
C {devices/cccs.sym} 20 -200 0 0 {name=FAS_BARE vnam=VSENSE value=1}
C {devices/gnd.sym} 20 -230 2 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l6 lab=iref_as_bare}
C {devices/cccs.sym} 220 -200 0 0 {name=FDF vnam=VSENSE value=1}
C {devices/gnd.sym} 220 -230 2 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l8 lab=iref_df}
C {devices/cccs.sym} 420 -200 0 0 {name=FDF_BARE vnam=VSENSE value=1}
C {devices/gnd.sym} 420 -230 2 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l10 lab=iref_df_bare}
C {mirror_2to120_w1p25_l0p13.sym} -280 60 0 0 {name=Xas}
C {devices/lab_pin.sym} -360 30 0 0 {name=l11 lab=iref_as}
C {devices/lab_pin.sym} -360 50 0 0 {name=l12 lab=out_as}
C {devices/gnd.sym} -360 90 0 0 {name=l13 lab=0}
C {devices/vsource.sym} -160 60 0 0 {name=VOUT_AS value="DC \{vdd\}"}
C {devices/lab_pin.sym} -160 30 0 0 {name=l14 lab=out_as}
C {devices/gnd.sym} -160 90 0 0 {name=l15 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 60 60 0 0 {name=RAS
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 60 0 0 {name=l16 lab=iref_as_bare}
C {devices/lab_pin.sym} 80 10 0 1 {name=l17 lab=iref_as_bare}
C {devices/gnd.sym} 80 90 0 0 {name=l18 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 340 60 0 0 {name=OAS
l=0.13u
w=12.5u
ng=10
m=12
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 60 0 0 {name=l19 lab=iref_as_bare}
C {devices/lab_pin.sym} 360 10 0 1 {name=l20 lab=out_as_bare}
C {devices/gnd.sym} 360 90 0 0 {name=l21 lab=0}
C {devices/vsource.sym} 640 60 0 0 {name=VOUT_AS_BARE value="DC \{vdd\}"}
C {devices/lab_pin.sym} 640 30 0 0 {name=l22 lab=out_as_bare}
C {devices/gnd.sym} 640 90 0 0 {name=l23 lab=0}
C {mirror_2to84_w1p25_l0p13.sym} -280 320 0 0 {name=Xdf}
C {devices/lab_pin.sym} -360 290 0 0 {name=l24 lab=iref_df}
C {devices/lab_pin.sym} -360 310 0 0 {name=l25 lab=out_df}
C {devices/gnd.sym} -360 350 0 0 {name=l26 lab=0}
C {devices/vsource.sym} -160 320 0 0 {name=VOUT_DF value="DC \{vdd\}"}
C {devices/lab_pin.sym} -160 290 0 0 {name=l27 lab=out_df}
C {devices/gnd.sym} -160 350 0 0 {name=l28 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 60 320 0 0 {name=RDF
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 40 320 0 0 {name=l29 lab=iref_df_bare}
C {devices/lab_pin.sym} 80 270 0 1 {name=l30 lab=iref_df_bare}
C {devices/gnd.sym} 80 350 0 0 {name=l31 lab=0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 340 320 0 0 {name=ODF
l=0.13u
w=17.5u
ng=14
m=6
rfmode=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 320 0 0 {name=l32 lab=iref_df_bare}
C {devices/lab_pin.sym} 360 270 0 1 {name=l33 lab=out_df_bare}
C {devices/gnd.sym} 360 350 0 0 {name=l34 lab=0}
C {devices/vsource.sym} 640 320 0 0 {name=VOUT_DF_BARE value="DC \{vdd\}"}
C {devices/lab_pin.sym} 640 290 0 0 {name=l35 lab=out_df_bare}
C {devices/gnd.sym} 640 350 0 0 {name=l36 lab=0}
C {devices/code_shown.sym} -400 500 0 0 {name=control only_toplevel=true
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
