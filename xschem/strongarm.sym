v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=in}
L 7 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
L 7 -80 -40 -60 -40 {}
T {inn} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=refp dir=in}
L 7 -80 -20 -60 -20 {}
T {refp} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=refn dir=in}
L 7 -80 0 -60 0 {}
T {refn} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 7 -80 20 -60 20 {}
T {clk} -55 14 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=out}
L 7 60 -60 80 -60 {}
T {outp} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=outn dir=out}
L 7 60 -40 80 -40 {}
T {outn} 55 -46 0 1 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 7 -80 40 -60 40 {}
T {vdd} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 7 -80 60 -60 60 {}
T {vss} -55 54 0 0 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
