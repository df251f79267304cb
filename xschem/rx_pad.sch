v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/diode.sym} 0 100 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=19.48
perim=22
spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=p4 lab=pad}
C {lab_pin.sym} 0 130 0 0 {name=p5 lab=vss}
T {ESD model, 5 x 6 um junction (area scaled by 1.54 inside): 28 fF at 1.1 V reverse} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 0 -100 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=32.47
perim=30
spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=p6 lab=vdd}
C {lab_pin.sym} 0 -70 0 0 {name=p7 lab=pad}
T {ESD model, 10 x 5 um junction (area scaled by 1.54 inside): 32 fF at 0.7 V reverse} 60 -120 0 0 0.2 0.2 {}
