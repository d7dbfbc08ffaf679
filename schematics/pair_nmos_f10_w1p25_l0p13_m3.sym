v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -40 -55 40 -55 {}
L 4 40 -55 40 55 {}
L 4 40 55 -40 55 {}
L 4 -40 55 -40 -55 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=DL dir=inout}
L 7 -60 -40 -40 -40 {}
T {DL} -35 -46 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=DR dir=inout}
L 7 -60 -20 -40 -20 {}
T {DR} -35 -26 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=G dir=in}
L 7 -60 0 -40 0 {}
T {G} -35 -6 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=S dir=inout}
L 7 -60 20 -40 20 {}
T {S} -35 14 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=B dir=inout}
L 7 -60 40 -40 40 {}
T {B} -35 34 0 0 0.15 0.15 {}
T {@symname} -40 -85 0 0 0.2 0.2 {}
T {@name} -40 60 0 0 0.2 0.2 {}
