v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair bench: drain currents of the mirrored pair after extraction
By hand: signoff sim signoff/primitives.toml pair --corner typical} -200 -200 0 0 0.3 0.3 {}
N -80 -40 -80 70 {}
N -80 -40 340 -40 {}
N 60 -20 60 70 {}
N 60 -20 340 -20 {}
N 200 0 200 70 {}
N 200 0 340 0 {}
N 320 20 340 20 {}
N 320 20 320 40 {}
N 320 40 340 40 {}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} 400 0 0 0 {name=Xpair}
C {devices/vsource.sym} -80 100 0 0 {name=VDL value="DC \{vdd\}"}
C {devices/vsource.sym} 60 100 0 0 {name=VDR value="DC \{vdd\}"}
C {devices/vsource.sym} 200 100 0 0 {name=VG value="DC 0"}
C {devices/code_shown.sym} -200 200 0 0 {name=control only_toplevel=true
value="* defaults for a run by hand; signoff's own .param vdd comes later and wins
.param vdd=1.2
.control
set num_threads=1
* sweep VG over the one point 0.8 V: a dc run gives wrdata a scale to write, where op gives none
dc VG 0.8 0.8 0.1
set wr_singlescale
set wr_vecnames
wrdata pair_dc.txt i(vdl) i(vdr)
.endc
"}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=dl}
C {devices/lab_pin.sym} 60 30 0 0 {name=l2 lab=dr}
C {devices/lab_pin.sym} 200 40 0 0 {name=l3 lab=g}
C {devices/gnd.sym} -80 130 0 0 {name=l4 lab=0}
C {devices/gnd.sym} 60 130 0 0 {name=l5 lab=0}
C {devices/gnd.sym} 200 130 0 0 {name=l7 lab=0}
C {devices/gnd.sym} 320 40 0 0 {name=l9 lab=0}
