v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=ck0}
C {opin.sym} -400 120 0 0 {name=p4 lab=ck180}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
T {CHAIN TO CK0} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCA model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l8 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l9 lab=xa}
T {50 fF: five times the inverter input} 20 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 150 0 0 0 {name=RFA W=0.35 L=6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 -30 0 1 {name=l10 lab=xa}
C {lab_pin.sym} 150 30 0 1 {name=l11 lab=n1a}
C {lab_pin.sym} 130 0 0 0 {name=l12 lab=vss}
T {35 kohm: biases at the trip point, settles in 5 ns} 170 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -50 0 0 {name=MP1A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -20 0 1 {name=l13 lab=n1a}
C {lab_pin.sym} 320 -80 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 280 -50 0 0 {name=l15 lab=xa}
C {lab_pin.sym} 320 -50 0 1 {name=l16 lab=vdd}
T {3/1.5 um: 0.1 mA each, biased mid-rail} 360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 50 0 0 {name=MN1A L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 20 0 1 {name=l17 lab=n1a}
C {lab_pin.sym} 320 80 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 280 50 0 0 {name=l19 lab=xa}
C {lab_pin.sym} 320 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -50 0 0 {name=MP2A L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -20 0 1 {name=l21 lab=n2a}
C {lab_pin.sym} 520 -80 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 480 -50 0 0 {name=l23 lab=n1a}
C {lab_pin.sym} 520 -50 0 1 {name=l24 lab=vdd}
T {2.2/1 um: ratio near the first stage, trips near its bias} 560 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MN2A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 20 0 1 {name=l25 lab=n2a}
C {lab_pin.sym} 520 80 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 480 50 0 0 {name=l27 lab=n1a}
C {lab_pin.sym} 520 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -50 0 0 {name=MP3A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -20 0 1 {name=l29 lab=n3a}
C {lab_pin.sym} 720 -80 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 680 -50 0 0 {name=l31 lab=n2a}
C {lab_pin.sym} 720 -50 0 1 {name=l32 lab=vdd}
T {8/3 um: taper of three} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MN3A L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l33 lab=n3a}
C {lab_pin.sym} 720 80 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 680 50 0 0 {name=l35 lab=n2a}
C {lab_pin.sym} 720 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -50 0 0 {name=MP4A L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -20 0 1 {name=l37 lab=ck0}
C {lab_pin.sym} 920 -80 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 880 -50 0 0 {name=l39 lab=n3a}
C {lab_pin.sym} 920 -50 0 1 {name=l40 lab=vdd}
T {20/8 um: 40 fF at ss within 40 ps} 960 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 50 0 0 {name=MN4A L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 20 0 1 {name=l41 lab=ck0}
C {lab_pin.sym} 920 80 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 880 50 0 0 {name=l43 lab=n3a}
C {lab_pin.sym} 920 50 0 1 {name=l44 lab=vss}
C {capa.sym} 1200 0 0 0 {name=Cwck0 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 1 {name=l45 lab=ck0}
C {lab_pin.sym} 1200 30 0 1 {name=l46 lab=vss}
T {wire estimate} 1220 20 0 0 0.2 0.2 {}
T {CHAIN TO CK180} 0 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CCB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 0 530 0 1 {name=l48 lab=xb}
T {50 fF: five times the inverter input} 20 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 150 500 0 0 {name=RFB W=0.35 L=6 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 150 470 0 1 {name=l49 lab=xb}
C {lab_pin.sym} 150 530 0 1 {name=l50 lab=n1b}
C {lab_pin.sym} 130 500 0 0 {name=l51 lab=vss}
T {35 kohm: biases at the trip point, settles in 5 ns} 170 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MP1B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 480 0 1 {name=l52 lab=n1b}
C {lab_pin.sym} 320 420 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 280 450 0 0 {name=l54 lab=xb}
C {lab_pin.sym} 320 450 0 1 {name=l55 lab=vdd}
T {3/1.5 um: 0.1 mA each, biased mid-rail} 360 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=MN1B L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=n1b}
C {lab_pin.sym} 320 580 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l58 lab=xb}
C {lab_pin.sym} 320 550 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=MP2B L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 480 0 1 {name=l60 lab=n2b}
C {lab_pin.sym} 520 420 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 480 450 0 0 {name=l62 lab=n1b}
C {lab_pin.sym} 520 450 0 1 {name=l63 lab=vdd}
T {2.2/1 um: ratio near the first stage, trips near its bias} 560 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 550 0 0 {name=MN2B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 520 0 1 {name=l64 lab=n2b}
C {lab_pin.sym} 520 580 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 480 550 0 0 {name=l66 lab=n1b}
C {lab_pin.sym} 520 550 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 450 0 0 {name=MP3B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 480 0 1 {name=l68 lab=n3b}
C {lab_pin.sym} 720 420 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 450 0 0 {name=l70 lab=n2b}
C {lab_pin.sym} 720 450 0 1 {name=l71 lab=vdd}
T {8/3 um: taper of three} 760 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MN3B L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l72 lab=n3b}
C {lab_pin.sym} 720 580 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 680 550 0 0 {name=l74 lab=n2b}
C {lab_pin.sym} 720 550 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MP4B L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 480 0 1 {name=l76 lab=ck180}
C {lab_pin.sym} 920 420 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 880 450 0 0 {name=l78 lab=n3b}
C {lab_pin.sym} 920 450 0 1 {name=l79 lab=vdd}
T {20/8 um: 40 fF at ss within 40 ps} 960 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=MN4B L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l80 lab=ck180}
C {lab_pin.sym} 920 580 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 880 550 0 0 {name=l82 lab=n3b}
C {lab_pin.sym} 920 550 0 1 {name=l83 lab=vss}
C {capa.sym} 1200 500 0 0 {name=Cwck180 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 470 0 1 {name=l84 lab=ck180}
C {lab_pin.sym} 1200 530 0 1 {name=l85 lab=vss}
T {wire estimate} 1220 520 0 0 0.2 0.2 {}
T {CROSS-COUPLED KEEPERS} 0 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MPXA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 980 0 1 {name=l86 lab=n3b}
C {lab_pin.sym} 20 920 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 950 0 0 {name=l88 lab=n3a}
C {lab_pin.sym} 20 950 0 1 {name=l89 lab=vdd}
T {weak: pulls the two chains into antiphase} 60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=MNXA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l90 lab=n3b}
C {lab_pin.sym} 20 1080 0 1 {name=l91 lab=vss}
C {lab_pin.sym} -20 1050 0 0 {name=l92 lab=n3a}
C {lab_pin.sym} 20 1050 0 1 {name=l93 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 950 0 0 {name=MPXB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 980 0 1 {name=l94 lab=n3a}
C {lab_pin.sym} 220 920 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 180 950 0 0 {name=l96 lab=n3b}
C {lab_pin.sym} 220 950 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=MNXB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l98 lab=n3a}
C {lab_pin.sym} 220 1080 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 180 1050 0 0 {name=l100 lab=n3b}
C {lab_pin.sym} 220 1050 0 1 {name=l101 lab=vss}
