v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=inp dir=in}
L 7 -100 -120 -80 -120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=in}
L 7 -100 -80 -80 -80 {}
B 5 97.5 -122.5 102.5 -117.5 {name=outp dir=out}
L 7 80 -120 100 -120 {}
B 5 97.5 -82.5 102.5 -77.5 {name=outn dir=out}
L 7 80 -80 100 -80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ckprev dir=in}
L 7 -100 0 -80 0 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ck dir=in}
L 7 -100 40 -80 40 {}
B 5 -102.5 77.5 -97.5 82.5 {name=en_afe dir=in}
L 7 -100 80 -80 80 {}
B 5 -102.5 117.5 -97.5 122.5 {name=en_clk dir=in}
L 7 -100 120 -80 120 {}
B 5 97.5 37.5 102.5 42.5 {name=ckcmp dir=out}
L 7 80 40 100 40 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 7 0 -160 0 -140 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 7 0 140 0 160 {}
T {inp} -75 -126 0 0 0.15 0.15 {}
T {inn} -75 -86 0 0 0.15 0.15 {}
T {outp} 75 -126 0 1 0.15 0.15 {}
T {outn} 75 -86 0 1 0.15 0.15 {}
T {ckprev} -75 -6 0 0 0.15 0.15 {}
T {ck} -75 34 0 0 0.15 0.15 {}
T {en_afe} -75 74 0 0 0.15 0.15 {}
T {en_clk} -75 114 0 0 0.15 0.15 {}
T {ckcmp} 75 34 0 1 0.15 0.15 {}
T {vdd} 5 -136 0 0 0.15 0.15 {}
T {vss} 5 124 0 0 0.15 0.15 {}
T {@symname} -60 -26 0 0 0.2 0.2 {}
T {@name} -60 -160 0 0 0.2 0.2 {}
