v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -40 -45 40 -45 {}
L 4 40 -45 40 45 {}
L 4 40 45 -40 45 {}
L 4 -40 45 -40 -45 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=IREF dir=inout}
L 7 -60 -30 -40 -30 {}
T {IREF} -35 -36 0 0 0.15 0.15 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=OUT dir=inout}
L 7 -60 -10 -40 -10 {}
T {OUT} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=S dir=inout}
L 7 -60 10 -40 10 {}
T {S} -35 4 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=B dir=inout}
L 7 -60 30 -40 30 {}
T {B} -35 24 0 0 0.15 0.15 {}
T {@symname} -40 -75 0 0 0.2 0.2 {}
T {@name} -40 50 0 0 0.2 0.2 {}
