v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmim_w28p8_l28p8_r2_c2: DC block, 5.0 pF, 2 x 2 units of 28.8 x 28.8 um MIM with shared plates.
C1 is the units in parallel (m = 4), as drawn in odeline/primitives/cmim.py.
PLUS is the top plate (TopMetal1), MINUS the bottom plate (Metal5).
The .subckt port order PLUS MINUS follows the order of the pin instances in this file.} -260 120 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 -80 3 0 {name=p1 lab=PLUS}
C {devices/iopin.sym} 0 80 1 0 {name=p2 lab=MINUS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=28.8e-6
l=28.8e-6
m=4
spiceprefix=X
}
N 0 -30 0 -80 {lab=PLUS}
N 0 30 0 80 {lab=MINUS}
