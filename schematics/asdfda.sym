v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
L 7 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=inout}
L 7 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 -80 0 -60 {}
T {VDD} 0 -56 0 0 0.15 0.15 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 0 60 0 80 {}
T {VSS} 0 44 0 0 0.15 0.15 {hcenter=true}
B 5 -52.5 77.5 -47.5 82.5 {name=IBIAS_AS dir=inout}
L 7 -50 60 -50 80 {}
T {IBIAS_AS} -50 44 0 0 0.15 0.15 {hcenter=true}
B 5 47.5 77.5 52.5 82.5 {name=IBIAS_DF dir=inout}
L 7 50 60 50 80 {}
T {IBIAS_DF} 50 44 0 0 0.15 0.15 {hcenter=true}
T {@symname} -80 -80 0 0 0.2 0.2 {}
T {@name} 10 -80 0 0 0.2 0.2 {}
