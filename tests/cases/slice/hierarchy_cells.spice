* The cells of a bench
.subckt pair p n o vdd vss
XM1 o p vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2
+ o n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
XM3 o o vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
.ends
