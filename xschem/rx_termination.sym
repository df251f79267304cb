v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rxp dir=inout}
L 7 -100 -20 -80 -20 {}
T {rxp} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=rxn dir=inout}
L 7 -100 20 -80 20 {}
T {rxn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdd dir=inout}
L 7 80 -20 100 -20 {}
T {vdd} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -70 30 0 0 0.2 0.2 {}
T {@name} -70 -70 0 0 0.2 0.2 {}
