v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=inp dir=in}
L 7 -120 -100 -100 -100 {}
T {inp} -95 -106 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
L 7 -120 -60 -100 -60 {}
T {inn} -95 -66 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=outp dir=out}
L 7 100 -100 120 -100 {}
T {outp} 95 -106 0 1 0.2 0.2 {}
B 5 117.5 -62.5 122.5 -57.5 {name=outn dir=out}
L 7 100 -60 120 -60 {}
T {outn} 95 -66 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=refp dir=in}
L 7 -120 -20 -100 -20 {}
T {refp} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=refn dir=in}
L 7 -120 20 -100 20 {}
T {refn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibias dir=in}
L 7 -120 60 -100 60 {}
T {ibias} -95 54 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=vbn dir=out}
L 7 100 -20 120 -20 {}
T {vbn} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=en dir=in}
L 7 -120 100 -100 100 {}
T {en} -95 94 0 0 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vdd dir=inout}
L 7 100 20 120 20 {}
T {vdd} 95 14 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=vss dir=inout}
L 7 100 60 120 60 {}
T {vss} 95 54 0 1 0.2 0.2 {}
T {@symname} -90 110 0 0 0.2 0.2 {}
T {@name} -90 -150 0 0 0.2 0.2 {}
