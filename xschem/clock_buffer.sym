v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=inp dir=in}
L 7 -90 -40 -70 -40 {}
T {inp} -66 -45 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inn dir=in}
L 7 -90 -20 -70 -20 {}
T {inn} -66 -25 0 0 0.15 0.15 {}
B 5 87.5 -42.5 92.5 -37.5 {name=ck0 dir=out}
L 7 70 -40 90 -40 {}
T {ck0} 66 -45 0 1 0.15 0.15 {}
B 5 87.5 -22.5 92.5 -17.5 {name=ck180 dir=out}
L 7 70 -20 90 -20 {}
T {ck180} 66 -25 0 1 0.15 0.15 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vbn dir=inout}
L 7 -90 0 -70 0 {}
T {vbn} -66 -5 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=vdd dir=inout}
L 7 -90 20 -70 20 {}
T {vdd} -66 15 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=vss dir=inout}
L 7 -90 40 -70 40 {}
T {vss} -66 35 0 0 0.15 0.15 {}
T {@symname} -60 65 0 0 0.2 0.2 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
