v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=rxp}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=rxn}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP
W=2.85
L=0.94
model=res_high_po
spiceprefix=X
mult=5}
C {lab_pin.sym} 0 -30 0 0 {name=p5 lab=rxp}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=vss}
T {5 x 250 ohm: heads alone are 120 ohm a segment} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RN
W=2.85
L=0.94
model=res_high_po
spiceprefix=X
mult=5}
C {lab_pin.sym} 200 -30 0 0 {name=p7 lab=rxn}
C {lab_pin.sym} 180 0 0 0 {name=p8 lab=vss}
N 0 30 100 30 {lab=vct}
N 100 30 200 30 {lab=vct}
C {lab_pin.sym} 100 30 0 0 {name=p100 lab=vct}
C {sky130_fd_pr/res_xhigh_po.sym} 500 -100 0 0 {name=RT
W=5
L=3.8
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -130 0 0 {name=p9 lab=vdd}
C {lab_pin.sym} 500 -70 0 0 {name=p10 lab=vct}
C {lab_pin.sym} 480 -100 0 0 {name=p11 lab=vss}
T {4 kohm in all, 0.45 mA: pad leakage moves vct by under 15 mV} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 500 100 0 0 {name=RB
W=5
L=6.2
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 70 0 0 {name=p12 lab=vct}
C {lab_pin.sym} 500 130 0 0 {name=p13 lab=vss}
C {lab_pin.sym} 480 100 0 0 {name=p14 lab=vss}
T {vct = 0.61 vdd} 560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=p15 lab=vct}
C {lab_pin.sym} 800 30 0 0 {name=p16 lab=vss}
T {1.8 pF: centre tap AC ground above 100 MHz} 860 -20 0 0 0.2 0.2 {}
