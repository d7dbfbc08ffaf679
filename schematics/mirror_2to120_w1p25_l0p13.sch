v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_2to120_w1p25_l0p13: gate-line bias mirror for the four active-split devices (ratio 2:120).
MREF is two fingers of 1.25 um, L 0.13 um, diode-connected on IREF. MREF and MOUT carry rfmode=1, as the drawn fingers are alike.
MOUT holds the output fingers, as many as the gain devices it copies, 10 x 1.25 um, m 12.
Drawn as 5 rows of two-finger groups with MREF the middle group of the middle row.
MD are the 10 dummies at the row ends, tied to S (d, g, s) as drawn in odeline/primitives/mos.py.
The .subckt port order IREF OUT S B follows the order of the pin instances in this file.} -300 200 0 0 0.25 0.25 {}
N -20 -110 -20 -60 {}
N -20 -60 -20 -30 {}
N -20 -60 100 -60 {}
N 100 -60 100 0 {}
N 20 0 100 0 {}
N 100 0 180 0 {}
N 220 -110 220 -30 {}
N -20 30 -20 60 {}
N -60 0 -20 0 {}
N -60 -200 -60 0 {}
N 220 30 220 60 {}
N 220 0 260 0 {}
N 260 -200 260 0 {}
N 420 -50 420 -30 {}
N 360 -50 420 -50 {}
N 360 -50 360 0 {}
N 360 0 380 0 {}
N 360 0 360 60 {}
N 420 30 420 60 {}
N 420 0 460 0 {}
N 460 -200 460 0 {}
N -20 60 100 60 {}
N 100 60 220 60 {}
N 220 60 360 60 {}
N 360 60 420 60 {}
N 100 60 100 140 {}
N -60 -200 260 -200 {}
N 260 -200 460 -200 {}
N 460 -200 520 -200 {}
C {devices/iopin.sym} -20 -110 3 0 {name=p1 lab=IREF}
C {devices/iopin.sym} 220 -110 3 0 {name=p2 lab=OUT}
C {devices/iopin.sym} 100 140 1 0 {name=p3 lab=S}
C {devices/iopin.sym} 520 -200 0 0 {name=p4 lab=B}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 1 {name=MREF
l=0.13u
w=2.5u
ng=2
m=1
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 200 0 0 0 {name=MOUT
l=0.13u
w=12.5u
ng=10
m=12
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD
l=0.13u
w=1.25u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
