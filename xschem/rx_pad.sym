v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=pad dir=inout}
L 7 -80 -20 -60 -20 {}
T {pad} -55 -26 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vdd dir=inout}
L 7 60 -20 80 -20 {}
T {vdd} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 7 60 20 80 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
T {@symname} -50 30 0 0 0.2 0.2 {}
T {@name} -50 -70 0 0 0.2 0.2 {}
