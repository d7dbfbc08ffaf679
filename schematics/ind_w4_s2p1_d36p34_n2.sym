v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
L 4 -40 -25 40 -25 {}
L 4 40 -25 40 25 {}
L 4 40 25 -40 25 {}
L 4 -40 25 -40 -25 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=LA dir=inout}
L 7 -60 -10 -40 -10 {}
T {LA} -35 -16 0 0 0.15 0.15 {}
B 5 -62.5 7.5 -57.5 12.5 {name=LB dir=inout}
L 7 -60 10 -40 10 {}
T {LB} -35 4 0 0 0.15 0.15 {}
B 5 -2.5 42.5 2.5 47.5 {name=SUB dir=inout}
L 7 0 25 0 45 {}
T {SUB} 4 28 0 0 0.15 0.15 {}
T {@symname} -40 -55 0 0 0.2 0.2 {}
T {@name} -40 50 0 0 0.2 0.2 {}
