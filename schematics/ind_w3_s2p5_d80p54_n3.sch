v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ind_w3_s2p5_d80p54_n3: half a supply choke, 1.5 nH; the block puts two in series.
A symmetric octagonal TopMetal2 spiral, w 3 um, s 2.5 um, inner diameter d 80.54 um, 3 turns,
as drawn in odeline/primitives/spiral.py. The third terminal SUB is the substrate under the spiral,
tied by the p+ taps in the lower corners of the marker's box.
The .subckt port order LA LB SUB follows the order of the pin instances in this file.} -260 140 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=LA}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=LB}
C {devices/iopin.sym} 80 30 2 0 {name=p3 lab=SUB}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1
w=3e-6
s=2.5e-6
d=80.54e-6
nr_r=3
m=1
device=inductor2
spiceprefix=X
}
N 0 -80 0 -30 {lab=LA}
N 0 30 0 80 {lab=LB}
N 30 30 80 30 {lab=SUB}
