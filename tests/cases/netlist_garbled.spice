v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
C {devices/iopin.sym} 20 -80 3 0 {name=p1 lab=D}
N 20 -30 20 -80 {lab=D}
subckt D G S B
