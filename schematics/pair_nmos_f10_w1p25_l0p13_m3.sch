v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_nmos_f10_w1p25_l0p13_m3: the two active-split devices of one gate-line tap,
each 10 fingers x 1.25 um, L 0.13 um, m 3, one dummy per row end, on one gate node.
ML drives the left drain line (DL), MR the right one (DR).
Dummies are tied to S (d, g, s) as drawn in odeline/primitives/mos.py.
ML and MR carry rfmode=1, as every gain device does.
The .subckt port order DL DR G S B follows the order of the pin instances in this file.} -300 180 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=DL}
C {devices/iopin.sym} 300 -200 0 0 {name=p2 lab=DR}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -300 -80 0 1 {name=p4 lab=S}
C {devices/iopin.sym} -300 -40 0 1 {name=p5 lab=B}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -100 0 0 0 {name=ML
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 0 0 0 {name=MR
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=MD1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MD3
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MD4
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l1 lab=DL}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=G}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} -80 0 0 1 {name=l4 lab=B}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=DR}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=G}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=B}
C {devices/lab_pin.sym} -80 70 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} -120 100 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} -80 130 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} -80 100 0 1 {name=l12 lab=B}
C {devices/lab_pin.sym} 20 70 0 1 {name=l13 lab=S}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=S}
C {devices/lab_pin.sym} 20 130 0 1 {name=l15 lab=S}
C {devices/lab_pin.sym} 20 100 0 1 {name=l16 lab=B}
C {devices/lab_pin.sym} 120 70 0 1 {name=l17 lab=S}
C {devices/lab_pin.sym} 80 100 0 0 {name=l18 lab=S}
C {devices/lab_pin.sym} 120 130 0 1 {name=l19 lab=S}
C {devices/lab_pin.sym} 120 100 0 1 {name=l20 lab=B}
C {devices/lab_pin.sym} 220 70 0 1 {name=l21 lab=S}
C {devices/lab_pin.sym} 180 100 0 0 {name=l22 lab=S}
C {devices/lab_pin.sym} 220 130 0 1 {name=l23 lab=S}
C {devices/lab_pin.sym} 220 100 0 1 {name=l24 lab=B}
