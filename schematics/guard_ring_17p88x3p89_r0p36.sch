v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_ring_17p88x3p89_r0p36: the active-split device's p+ substrate ring standing alone.
It holds no device: its only net is VSS. signoff's LVS refuses such a cell;
the own check `make check-ring` (one closed ring, one label VSS) stands in.} -260 60 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VSS}
