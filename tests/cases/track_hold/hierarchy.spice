** a cell placed twice inside a top cell, with a kit capacitor beside them
.subckt top in out vdd vss
x1 in out vdd vss cell
x2 out in vdd vss cell
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
Cw out vss 1f m=1
.ends

.subckt cell a b vdd vss
XM1 a b mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XM2 mid b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
.ends
