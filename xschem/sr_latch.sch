v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=sb}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=rb}
C {opin.sym} -400 -340 0 0 {name=p3 lab=q}
C {opin.sym} -400 -310 0 0 {name=p4 lab=qb}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1a
L=0.15
W=0.7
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
C {lab_pin.sym} 20 -230 2 0 {name=p7 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=p8 lab=sb}
C {lab_pin.sym} 20 -170 2 0 {name=p9 lab=q}
C {lab_pin.sym} 20 -200 2 0 {name=p10 lab=vdd}
T {0.7 um: its load on the comparator depends on the state, kept small} 40 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP1b
L=0.15
W=0.7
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
C {lab_pin.sym} 220 -230 2 0 {name=p11 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=p12 lab=qb}
C {lab_pin.sym} 220 -170 2 0 {name=p13 lab=q}
C {lab_pin.sym} 220 -200 2 0 {name=p14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1b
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 2 0 {name=p15 lab=q}
C {lab_pin.sym} -20 0 0 0 {name=p16 lab=qb}
C {lab_pin.sym} 20 30 2 0 {name=p17 lab=n1}
C {lab_pin.sym} 20 0 2 0 {name=p18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1a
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 2 0 {name=p19 lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=p20 lab=sb}
C {lab_pin.sym} 20 230 2 0 {name=p21 lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=p22 lab=vss}
T {set input at the bottom, so its gate load does not depend on the state} 40 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MP2a
L=0.15
W=0.7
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
C {lab_pin.sym} 620 -230 2 0 {name=p23 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=p24 lab=rb}
C {lab_pin.sym} 620 -170 2 0 {name=p25 lab=qb}
C {lab_pin.sym} 620 -200 2 0 {name=p26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP2b
L=0.15
W=0.7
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
C {lab_pin.sym} 820 -230 2 0 {name=p27 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=p28 lab=q}
C {lab_pin.sym} 820 -170 2 0 {name=p29 lab=qb}
C {lab_pin.sym} 820 -200 2 0 {name=p30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2b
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 2 0 {name=p31 lab=qb}
C {lab_pin.sym} 580 0 0 0 {name=p32 lab=q}
C {lab_pin.sym} 620 30 2 0 {name=p33 lab=n2}
C {lab_pin.sym} 620 0 2 0 {name=p34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN2a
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 170 2 0 {name=p35 lab=n2}
C {lab_pin.sym} 580 200 0 0 {name=p36 lab=rb}
C {lab_pin.sym} 620 230 2 0 {name=p37 lab=vss}
C {lab_pin.sym} 620 200 2 0 {name=p38 lab=vss}
