** two devices of unequal stress
.subckt pair a b c vdd vss
*.PININFO a:I b:I c:I vdd:B vss:B
XM1 a b c vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1
XM2 n1 b vdd n1 sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad = 0.29 as = {0.29}
C1 n1 vss 1f m=1
.ends
