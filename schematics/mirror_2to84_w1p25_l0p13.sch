v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_2to84_w1p25_l0p13: gate-line bias mirror for the two dual-feed devices (ratio 2:84).
MREF is two fingers of 1.25 um, L 0.13 um, diode-connected on IREF. MREF and MOUT carry rfmode=1, as the drawn fingers are alike.
MOUT holds the output fingers, as many as the gain devices it copies, 14 x 1.25 um, m 6.
Drawn as 3 rows of two-finger groups with MREF the middle group of the middle row.
MD are the 6 dummies at the row ends, tied to S (d, g, s) as drawn in odeline/primitives/mos.py.
The .subckt port order IREF OUT S B follows the order of the pin instances in this file.} -300 180 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=IREF}
C {devices/iopin.sym} 300 -200 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -80 0 1 {name=p3 lab=S}
C {devices/iopin.sym} -300 -40 0 1 {name=p4 lab=B}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -100 0 0 0 {name=MREF
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 100 0 0 0 {name=MOUT
l=0.13u
w=17.5u
ng=14
m=6
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MD
l=0.13u
w=1.25u
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} -120 0 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} -80 30 0 1 {name=l3 lab=S}
C {devices/lab_pin.sym} -80 0 0 1 {name=l4 lab=B}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=S}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=B}
C {devices/lab_pin.sym} 120 70 0 1 {name=l9 lab=S}
C {devices/lab_pin.sym} 80 100 0 0 {name=l10 lab=S}
C {devices/lab_pin.sym} 120 130 0 1 {name=l11 lab=S}
C {devices/lab_pin.sym} 120 100 0 1 {name=l12 lab=B}
