v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd_w6_l3p2: the 150 ohm termination at the centre of the dual-feed drain line.
One straight rppd body, w 6 um, l 3.2 um, b 0, as drawn in odeline/primitives/rppd.py.
The body terminal is the substrate, sub! as on the kit symbol: the cell draws no tap,
the block's substrate ties hold it at ground.
The .subckt port order PLUS MINUS follows the order of the pin instances in this file.} -260 140 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=PLUS}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=MINUS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=6e-6
l=3.2e-6
model=rppd
body=sub!
spiceprefix=X
b=0
m=1
}
N 0 -80 0 -30 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
