v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=refp}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=refn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=ibias}
C {opin.sym} -600 -120 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=en}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p11 lab=vss}
T {BIAS MASTER} -400 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -300 0 0 {name=MB
L=0.5
W=4
nf=2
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
C {lab_pin.sym} -280 -330 0 0 {name=p12 lab=ibias}
C {lab_pin.sym} -320 -300 0 0 {name=p13 lab=vbn}
C {lab_pin.sym} -280 -270 0 0 {name=p14 lab=vss}
C {lab_pin.sym} -280 -300 0 0 {name=p15 lab=vss}
T {4/0.5: 20 uA at 0.2 V overdrive, unit of every vbn mirror} -240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=RB
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} -100 -330 0 0 {name=p16 lab=ibias}
C {lab_pin.sym} -100 -270 0 0 {name=p17 lab=vbn}
C {lab_pin.sym} -120 -300 0 0 {name=p18 lab=vss}
T {20 kohm with CB: 8 MHz filter on vbn} -40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -300 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 0 {name=p19 lab=vbn}
C {lab_pin.sym} 100 -270 0 0 {name=p20 lab=vss}
T {0.8 pF} 160 -320 0 0 0.2 0.2 {}
T {LOCAL TAIL BIAS AND ENABLE} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -50 0 0 {name=MI2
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
C {lab_pin.sym} -280 -20 0 0 {name=p21 lab=enb}
C {lab_pin.sym} -320 -50 0 0 {name=p22 lab=en}
C {lab_pin.sym} -280 -80 0 0 {name=p23 lab=vdd}
C {lab_pin.sym} -280 -50 0 0 {name=p24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MI1
L=0.15
W=0.5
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
C {lab_pin.sym} -280 70 0 0 {name=p25 lab=enb}
C {lab_pin.sym} -320 100 0 0 {name=p26 lab=en}
C {lab_pin.sym} -280 130 0 0 {name=p27 lab=vss}
C {lab_pin.sym} -280 100 0 0 {name=p28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MR
L=0.5
W=4
nf=2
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
C {lab_pin.sym} -280 270 0 0 {name=p29 lab=ref_s}
C {lab_pin.sym} -320 300 0 0 {name=p30 lab=vbn}
C {lab_pin.sym} -280 330 0 0 {name=p31 lab=vss}
C {lab_pin.sym} -280 300 0 0 {name=p32 lab=vss}
T {20 uA copy: vbn sees a fixed gate and never switches} -240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 450 0 0 {name=MSW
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
C {lab_pin.sym} -280 420 0 0 {name=p33 lab=ref_p}
C {lab_pin.sym} -320 450 0 0 {name=p34 lab=en}
C {lab_pin.sym} -280 480 0 0 {name=p35 lab=ref_s}
C {lab_pin.sym} -280 450 0 0 {name=p36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 300 0 0 {name=MP1
L=0.5
W=4
nf=2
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
C {lab_pin.sym} -80 330 0 0 {name=p37 lab=ref_p}
C {lab_pin.sym} -120 300 0 0 {name=p38 lab=ref_p}
C {lab_pin.sym} -80 270 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} -80 300 0 0 {name=p40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=MP2
L=0.5
W=16
nf=8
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
C {lab_pin.sym} 120 330 0 0 {name=p41 lab=vtail}
C {lab_pin.sym} 80 300 0 0 {name=p42 lab=ref_p}
C {lab_pin.sym} 120 270 0 0 {name=p43 lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=p44 lab=vdd}
T {x4: 80 uA brings vtail up within 15 ns} 160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 450 0 0 {name=MPU
L=0.15
W=0.5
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
C {lab_pin.sym} -80 480 0 0 {name=p45 lab=ref_p}
C {lab_pin.sym} -120 450 0 0 {name=p46 lab=en}
C {lab_pin.sym} -80 420 0 0 {name=p47 lab=vdd}
C {lab_pin.sym} -80 450 0 0 {name=p48 lab=vdd}
T {mirror off with en low} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MD
L=0.5
W=16
nf=8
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
C {lab_pin.sym} 120 420 0 0 {name=p49 lab=vtail}
C {lab_pin.sym} 80 450 0 0 {name=p50 lab=vtail}
C {lab_pin.sym} 120 480 0 0 {name=p51 lab=vss}
C {lab_pin.sym} 120 450 0 0 {name=p52 lab=vss}
T {4 x MB} 160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 100 0 0 {name=MS3
L=0.15
W=0.5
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
C {lab_pin.sym} -80 70 0 0 {name=p53 lab=vtail}
C {lab_pin.sym} -120 100 0 0 {name=p54 lab=enb}
C {lab_pin.sym} -80 130 0 0 {name=p55 lab=vss}
C {lab_pin.sym} -80 100 0 0 {name=p56 lab=vss}
T {tails off with en low} -40 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MS4
L=0.15
W=0.5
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
C {lab_pin.sym} 120 70 0 0 {name=p57 lab=cmfb}
C {lab_pin.sym} 80 100 0 0 {name=p58 lab=enb}
C {lab_pin.sym} 120 130 0 0 {name=p59 lab=vss}
C {lab_pin.sym} 120 100 0 0 {name=p60 lab=vss}
T {bleeds off with en low} 160 80 0 0 0.2 0.2 {}
T {INPUT PAIR AND LOADS} 500 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=RLP
W=2.85
L=1.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -430 0 0 {name=p61 lab=vdd}
C {lab_pin.sym} 600 -370 0 0 {name=p62 lab=outp}
C {lab_pin.sym} 580 -400 0 0 {name=p63 lab=vss}
T {270 ohm: output pole 2.5 GHz at ss with 155 fF of load} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -400 0 0 {name=RLN
W=2.85
L=1.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -430 0 0 {name=p64 lab=vdd}
C {lab_pin.sym} 900 -370 0 0 {name=p65 lab=outn}
C {lab_pin.sym} 880 -400 0 0 {name=p66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M1
L=0.15
W=48
nf=12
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
C {lab_pin.sym} 620 -230 0 0 {name=p67 lab=outn}
C {lab_pin.sym} 580 -200 0 0 {name=p68 lab=inp}
C {lab_pin.sym} 620 -170 0 0 {name=p69 lab=sp}
C {lab_pin.sym} 620 -200 0 0 {name=p70 lab=vss}
T {48/0.15: 11 mS at 0.92 mA, Vgs low enough for the tail at ss} 660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M2
L=0.15
W=48
nf=12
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
C {lab_pin.sym} 920 -230 0 0 {name=p71 lab=outp}
C {lab_pin.sym} 880 -200 0 0 {name=p72 lab=inn}
C {lab_pin.sym} 920 -170 0 0 {name=p73 lab=sn}
C {lab_pin.sym} 920 -200 0 0 {name=p74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 -50 0 0 {name=RS
W=2.85
L=3.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 750 -80 0 0 {name=p75 lab=sp}
C {lab_pin.sym} 750 -20 0 0 {name=p76 lab=sn}
C {lab_pin.sym} 730 -50 0 0 {name=p77 lab=vss}
T {530 ohm: DC gain 0.6} 810 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -50 0 0 {name=CS model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -80 0 0 {name=p78 lab=sp}
C {lab_pin.sym} 1050 -20 0 0 {name=p79 lab=sn}
T {1.1 pF: zero near 270 MHz, 8 dB at 1 GHz} 1110 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M3
L=0.5
W=200
nf=100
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
C {lab_pin.sym} 620 120 0 0 {name=p80 lab=sp}
C {lab_pin.sym} 580 150 0 0 {name=p81 lab=vtail}
C {lab_pin.sym} 620 180 0 0 {name=p82 lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=p83 lab=vss}
T {12.5 x MD: 0.92 mA, Vdsat 0.17 V at ss} 660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M4
L=0.5
W=200
nf=100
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
C {lab_pin.sym} 920 120 0 0 {name=p84 lab=sn}
C {lab_pin.sym} 880 150 0 0 {name=p85 lab=vtail}
C {lab_pin.sym} 920 180 0 0 {name=p86 lab=vss}
C {lab_pin.sym} 920 150 0 0 {name=p87 lab=vss}
T {WIRE ESTIMATES} 500 380 0 0 0.2 0.2 {}
C {capa.sym} 600 450 0 0 {name=CwOP m=1 value=5f}
C {lab_pin.sym} 600 420 0 0 {name=p88 lab=outp}
C {lab_pin.sym} 600 480 0 0 {name=p89 lab=vss}
T {loads, drains and sense taps} 630 430 0 0 0.2 0.2 {}
C {capa.sym} 800 450 0 0 {name=CwON m=1 value=5f}
C {lab_pin.sym} 800 420 0 0 {name=p90 lab=outn}
C {lab_pin.sym} 800 480 0 0 {name=p91 lab=vss}
C {capa.sym} 1000 450 0 0 {name=CwSP m=1 value=10f}
C {lab_pin.sym} 1000 420 0 0 {name=p92 lab=sp}
C {lab_pin.sym} 1000 480 0 0 {name=p93 lab=vss}
T {sources, tails, RS and CS} 1030 430 0 0 0.2 0.2 {}
C {capa.sym} 1200 450 0 0 {name=CwSN m=1 value=10f}
C {lab_pin.sym} 1200 420 0 0 {name=p94 lab=sn}
C {lab_pin.sym} 1200 480 0 0 {name=p95 lab=vss}
T {COMMON-MODE FEEDBACK} 1300 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -400 0 0 {name=RSP
W=0.35
L=6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -430 0 0 {name=p96 lab=outp}
C {lab_pin.sym} 1400 -370 0 0 {name=p97 lab=vcm}
C {lab_pin.sym} 1380 -400 0 0 {name=p98 lab=vss}
T {45 kohm sense: under 1 % of the load} 1460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1600 -400 0 0 {name=RSN
W=0.35
L=6
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -430 0 0 {name=p99 lab=outn}
C {lab_pin.sym} 1600 -370 0 0 {name=p100 lab=vcm}
C {lab_pin.sym} 1580 -400 0 0 {name=p101 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 -400 0 0 {name=RRP
W=0.35
L=14
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=p102 lab=refp}
C {lab_pin.sym} 1800 -370 0 0 {name=p103 lab=vref}
C {lab_pin.sym} 1780 -400 0 0 {name=p104 lab=vss}
T {100 kohm each: 2 uA from the ladder references} 1860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2000 -400 0 0 {name=RRN
W=0.35
L=14
model=res_xhigh_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -430 0 0 {name=p105 lab=vref}
C {lab_pin.sym} 2000 -370 0 0 {name=p106 lab=refn}
C {lab_pin.sym} 1980 -400 0 0 {name=p107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M8
L=0.5
W=8
nf=2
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
C {lab_pin.sym} 1420 -170 0 0 {name=p108 lab=d1}
C {lab_pin.sym} 1380 -200 0 0 {name=p109 lab=d1}
C {lab_pin.sym} 1420 -230 0 0 {name=p110 lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=p111 lab=vdd}
T {8/0.5: d1 near cmfb, so the pair Vds match} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M9
L=0.5
W=8
nf=2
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
C {lab_pin.sym} 1720 -170 0 0 {name=p112 lab=cmfb}
C {lab_pin.sym} 1680 -200 0 0 {name=p113 lab=d1}
C {lab_pin.sym} 1720 -230 0 0 {name=p114 lab=vdd}
C {lab_pin.sym} 1720 -200 0 0 {name=p115 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -50 0 0 {name=M5
L=0.5
W=4
nf=2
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
C {lab_pin.sym} 1420 -80 0 0 {name=p116 lab=d1}
C {lab_pin.sym} 1380 -50 0 0 {name=p117 lab=vcm}
C {lab_pin.sym} 1420 -20 0 0 {name=p118 lab=so}
C {lab_pin.sym} 1420 -50 0 0 {name=p119 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=M6
L=0.5
W=4
nf=2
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
C {lab_pin.sym} 1720 -80 0 0 {name=p120 lab=cmfb}
C {lab_pin.sym} 1680 -50 0 0 {name=p121 lab=vref}
C {lab_pin.sym} 1720 -20 0 0 {name=p122 lab=so}
C {lab_pin.sym} 1720 -50 0 0 {name=p123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 100 0 0 {name=M7
L=0.5
W=4
nf=2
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
C {lab_pin.sym} 1570 70 0 0 {name=p124 lab=so}
C {lab_pin.sym} 1530 100 0 0 {name=p125 lab=vtail}
C {lab_pin.sym} 1570 130 0 0 {name=p126 lab=vss}
C {lab_pin.sym} 1570 100 0 0 {name=p127 lab=vss}
T {20 uA} 1610 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -50 0 0 {name=CC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -80 0 0 {name=p128 lab=cmfb}
C {lab_pin.sym} 1900 -20 0 0 {name=p129 lab=vss}
T {0.45 pF: dominant pole of the loop} 1960 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 250 0 0 {name=M10
L=0.15
W=16
nf=4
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
C {lab_pin.sym} 1420 220 0 0 {name=p130 lab=outp}
C {lab_pin.sym} 1380 250 0 0 {name=p131 lab=cmfb}
C {lab_pin.sym} 1420 280 0 0 {name=p132 lab=vss}
C {lab_pin.sym} 1420 250 0 0 {name=p133 lab=vss}
T {bleed of 0.65 to 2 mA sets the output common mode} 1460 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=M11
L=0.15
W=16
nf=4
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
C {lab_pin.sym} 1720 220 0 0 {name=p134 lab=outn}
C {lab_pin.sym} 1680 250 0 0 {name=p135 lab=cmfb}
C {lab_pin.sym} 1720 280 0 0 {name=p136 lab=vss}
C {lab_pin.sym} 1720 250 0 0 {name=p137 lab=vss}
