v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nmos_f14_w1p25_l0p13_m3: 14 fingers x 1.25 um, L 0.13 um, m 3, one dummy per row end.
Dummies are tied to S (d, g, s) as drawn in odeline/primitives/mos.py.
M1 carries rfmode=1, as every gain device does.
The .subckt port order D G S B follows the order of the pin instances in this file.} -260 140 0 0 0.25 0.25 {}
C {devices/iopin.sym} 20 -80 3 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 100 1 0 {name=p3 lab=S}
C {devices/iopin.sym} 380 -160 0 0 {name=p4 lab=B}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=17.5u
ng=14
m=3
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 1 {name=MD1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=MD2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -80 {lab=D}
N -100 0 -20 0 {lab=G}
N 20 30 20 60 {lab=S}
N 20 60 20 100 {lab=S}
N -160 60 20 60 {lab=S}
N 20 60 240 60 {lab=S}
N -180 0 -160 0 {lab=S}
N -220 -30 -220 -50 {lab=S}
N -220 -50 -160 -50 {lab=S}
N -160 -50 -160 0 {lab=S}
N -160 0 -160 60 {lab=S}
N -220 30 -220 60 {lab=S}
N -220 60 -160 60 {lab=S}
N 260 0 240 0 {lab=S}
N 300 -30 300 -50 {lab=S}
N 300 -50 240 -50 {lab=S}
N 240 -50 240 0 {lab=S}
N 240 0 240 60 {lab=S}
N 300 30 300 60 {lab=S}
N 240 60 300 60 {lab=S}
N 20 0 100 0 {lab=B}
N 100 0 100 -160 {lab=B}
N -220 0 -300 0 {lab=B}
N -300 0 -300 -160 {lab=B}
N 300 0 340 0 {lab=B}
N 340 0 340 -160 {lab=B}
N -300 -160 100 -160 {lab=B}
N 100 -160 340 -160 {lab=B}
N 340 -160 380 -160 {lab=B}
