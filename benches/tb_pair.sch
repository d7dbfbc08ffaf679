v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair bench: drain currents of the mirrored pair after extraction
By hand: signoff sim signoff/primitives.toml pair --corner typical} -400 -320 0 0 0.3 0.3 {}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} 0 0 0 0 {name=Xpair}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l1 lab=dl}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l2 lab=dr}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=g}
C {devices/gnd.sym} -60 20 0 0 {name=l4 lab=0}
C {devices/gnd.sym} -60 40 0 0 {name=l5 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VDL value="DC \{vdd\}"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l6 lab=dl}
C {devices/gnd.sym} -400 30 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VDR value="DC \{vdd\}"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l8 lab=dr}
C {devices/gnd.sym} -300 30 0 0 {name=l9 lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=VG value="DC 0"}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l10 lab=g}
C {devices/gnd.sym} -200 30 0 0 {name=l11 lab=0}
C {devices/code_shown.sym} -400 100 0 0 {name=control only_toplevel=true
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
