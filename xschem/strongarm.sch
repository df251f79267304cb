v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=refn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -250 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -220 0 0 {name=p7 lab=outn}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1
L=0.6
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 2 0 {name=p10 lab=xl}
C {lab_pin.sym} -20 200 0 0 {name=p11 lab=inp}
C {lab_pin.sym} 20 230 2 0 {name=p12 lab=tail}
C {lab_pin.sym} 20 200 2 0 {name=p13 lab=vss}
T {1.2 um2: 10 mV offset sigma at ss, both pairs} 40 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3
L=0.6
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 2 0 {name=p14 lab=xl}
C {lab_pin.sym} 180 200 0 0 {name=p15 lab=refn}
C {lab_pin.sym} 220 230 2 0 {name=p16 lab=tail}
C {lab_pin.sym} 220 200 2 0 {name=p17 lab=vss}
T {reference pair equal to the signal pair} 240 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M4
L=0.6
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 2 0 {name=p18 lab=xr}
C {lab_pin.sym} 380 200 0 0 {name=p19 lab=refp}
C {lab_pin.sym} 420 230 2 0 {name=p20 lab=tail}
C {lab_pin.sym} 420 200 2 0 {name=p21 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M2
L=0.6
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 2 0 {name=p22 lab=xr}
C {lab_pin.sym} 580 200 0 0 {name=p23 lab=inn}
C {lab_pin.sym} 620 230 2 0 {name=p24 lab=tail}
C {lab_pin.sym} 620 200 2 0 {name=p25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M5
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 370 2 0 {name=p26 lab=tail}
C {lab_pin.sym} 280 400 0 0 {name=p27 lab=clk}
C {lab_pin.sym} 320 430 2 0 {name=p28 lab=vss}
C {lab_pin.sym} 320 400 2 0 {name=p29 lab=vss}
T {tail switch} 340 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=p30 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=p31 lab=outp}
C {lab_pin.sym} 20 30 2 0 {name=p32 lab=xl}
C {lab_pin.sym} 20 0 2 0 {name=p33 lab=vss}
T {regeneration} 40 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M7
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=p34 lab=outp}
C {lab_pin.sym} 580 0 0 0 {name=p35 lab=outn}
C {lab_pin.sym} 620 30 2 0 {name=p36 lab=xr}
C {lab_pin.sym} 620 0 2 0 {name=p37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M8
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 2 0 {name=p38 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=p39 lab=outp}
C {lab_pin.sym} 20 -170 2 0 {name=p40 lab=outn}
C {lab_pin.sym} 20 -200 2 0 {name=p41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -230 2 0 {name=p42 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=p43 lab=outn}
C {lab_pin.sym} 620 -170 2 0 {name=p44 lab=outp}
C {lab_pin.sym} 620 -200 2 0 {name=p45 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -230 2 0 {name=p46 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=p47 lab=clk}
C {lab_pin.sym} 220 -170 2 0 {name=p48 lab=outn}
C {lab_pin.sym} 220 -200 2 0 {name=p49 lab=vdd}
T {reset within the 1 ns low phase} 240 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 2 0 {name=p50 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=p51 lab=clk}
C {lab_pin.sym} 420 -170 2 0 {name=p52 lab=outp}
C {lab_pin.sym} 420 -200 2 0 {name=p53 lab=vdd}
