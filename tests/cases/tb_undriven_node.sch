v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {testbench with an undriven gate: xschem refuses its netlist} -400 -320 0 0 0.3 0.3 {}
C {pair_nmos_f10_w1p25_l0p13_m3.sym} 0 0 0 0 {name=Xpair}
C {devices/lab_pin.sym} -60 -40 0 0 {name=l1 lab=dl}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l2 lab=dr}
C {devices/lab_pin.sym} -60 0 0 0 {name=l3 lab=g}
C {devices/gnd.sym} -60 20 0 0 {name=l4 lab=0}
C {devices/gnd.sym} -60 40 0 0 {name=l5 lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=VDL value="DC 1.2"}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l6 lab=dl}
C {devices/gnd.sym} -400 30 0 0 {name=l7 lab=0}
C {devices/vsource.sym} -300 0 0 0 {name=VDR value="DC 1.2"}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l8 lab=dr}
C {devices/gnd.sym} -300 30 0 0 {name=l9 lab=0}
