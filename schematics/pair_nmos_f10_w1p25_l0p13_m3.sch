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
The .subckt port order DL DR G S B follows the order of the pin instances in this file.} -700 200 0 0 0.25 0.25 {}
N -660 -50 -660 -30 {}
N -660 -50 -600 -50 {}
N -600 -50 -600 0 {}
N -620 0 -600 0 {}
N -600 0 -600 60 {}
N -660 30 -660 60 {}
N -700 0 -660 0 {}
N -700 -200 -700 0 {}
N -460 -50 -460 -30 {}
N -460 -50 -400 -50 {}
N -400 -50 -400 0 {}
N -420 0 -400 0 {}
N -400 0 -400 60 {}
N -460 30 -460 60 {}
N -500 0 -460 0 {}
N -500 -200 -500 0 {}
N 260 -50 260 -30 {}
N 200 -50 260 -50 {}
N 200 -50 200 0 {}
N 200 0 220 0 {}
N 200 0 200 60 {}
N 260 30 260 60 {}
N 260 0 300 0 {}
N 300 -200 300 0 {}
N 460 -50 460 -30 {}
N 400 -50 460 -50 {}
N 400 -50 400 0 {}
N 400 0 420 0 {}
N 400 0 400 60 {}
N 460 30 460 60 {}
N 460 0 500 0 {}
N 500 -200 500 0 {}
N -180 0 -100 0 {}
N -100 0 -20 0 {}
N -100 -110 -100 0 {}
N -220 -110 -220 -30 {}
N 20 -110 20 -30 {}
N -220 30 -220 60 {}
N -260 0 -220 0 {}
N -260 -200 -260 0 {}
N 20 30 20 60 {}
N 20 0 60 0 {}
N 60 -200 60 0 {}
N -660 60 -600 60 {}
N -600 60 -460 60 {}
N -460 60 -400 60 {}
N -400 60 -220 60 {}
N -220 60 -100 60 {}
N -100 60 20 60 {}
N 20 60 200 60 {}
N 200 60 260 60 {}
N 260 60 400 60 {}
N 400 60 460 60 {}
N -100 60 -100 140 {}
N -700 -200 -500 -200 {}
N -500 -200 -260 -200 {}
N -260 -200 60 -200 {}
N 60 -200 300 -200 {}
N 300 -200 500 -200 {}
N 500 -200 560 -200 {}
C {devices/iopin.sym} -220 -110 3 0 {name=p1 lab=DL}
C {devices/iopin.sym} 20 -110 3 0 {name=p2 lab=DR}
C {devices/ipin.sym} -100 -110 1 0 {name=p3 lab=G}
C {devices/iopin.sym} -100 140 1 0 {name=p4 lab=S}
C {devices/iopin.sym} 560 -200 0 0 {name=p5 lab=B}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -200 0 0 1 {name=ML
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=MR
l=0.13u
w=12.5u
ng=10
m=3
rfmode=1
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 0 0 1 {name=MD1
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -440 0 0 1 {name=MD2
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MD3
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MD4
l=0.13u
w=1.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
