v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -800 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -760 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=ckprev}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=ck}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=en_afe}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=en_clk}
C {opin.sym} -200 -800 0 0 {name=p7 lab=outp}
C {opin.sym} -200 -760 0 0 {name=p8 lab=outn}
C {opin.sym} -200 -720 0 0 {name=p9 lab=ckcmp}
C {iopin.sym} -100 -800 0 0 {name=p10 lab=vdd}
C {iopin.sym} -100 -760 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -770 0 0 {name=l12 lab=en_n}
C {lab_pin.sym} 20 -830 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -800 0 0 {name=l14 lab=en_afe}
C {lab_pin.sym} 20 -800 0 0 {name=l15 lab=vdd}
T {static: both enables, minimum size} 40 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -770 0 0 {name=l16 lab=en_n}
C {lab_pin.sym} 220 -830 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 -800 0 0 {name=l18 lab=en_clk}
C {lab_pin.sym} 220 -800 0 0 {name=l19 lab=vdd}
T {minimum} 240 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 0 {name=l20 lab=en_n}
C {lab_pin.sym} 20 -620 0 0 {name=l21 lab=en_s}
C {lab_pin.sym} -20 -650 0 0 {name=l22 lab=en_afe}
C {lab_pin.sym} 20 -650 0 0 {name=l23 lab=vss}
T {minimum} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -680 0 0 {name=l24 lab=en_s}
C {lab_pin.sym} 220 -620 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 180 -650 0 0 {name=l26 lab=en_clk}
C {lab_pin.sym} 220 -650 0 0 {name=l27 lab=vss}
T {minimum} 240 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -770 0 0 {name=l28 lab=en}
C {lab_pin.sym} 420 -830 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 -800 0 0 {name=l30 lab=en_n}
C {lab_pin.sym} 420 -800 0 0 {name=l31 lab=vdd}
T {holds en against the clocked gates it feeds, with C7} 440 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -680 0 0 {name=l32 lab=en}
C {lab_pin.sym} 420 -620 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 380 -650 0 0 {name=l34 lab=en_n}
C {lab_pin.sym} 420 -650 0 0 {name=l35 lab=vss}
T {minimum} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l36 lab=prev_n}
C {lab_pin.sym} 20 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=ckprev}
C {lab_pin.sym} 20 -400 0 0 {name=l39 lab=vdd}
T {NAND2 of ckprev and the enable} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l40 lab=prev_n}
C {lab_pin.sym} 220 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 220 -400 0 0 {name=l43 lab=vdd}
T {holds prev_n when disabled, ckprev sits below en in the stack to keep its edges off prev_n} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -280 0 0 {name=l44 lab=prev_n}
C {lab_pin.sym} 20 -220 0 0 {name=l45 lab=prev_s}
C {lab_pin.sym} -20 -250 0 0 {name=l46 lab=en}
C {lab_pin.sym} 20 -250 0 0 {name=l47 lab=vss}
T {fast fall of prev_n starts the pulse} 40 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l48 lab=prev_s}
C {lab_pin.sym} 220 -220 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l50 lab=ckprev}
C {lab_pin.sym} 220 -250 0 0 {name=l51 lab=vss}
T {as M9, low threshold so prev_n falls early in the ckprev edge, before M7's kick lifts it} 240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l52 lab=prev_s}
C {lab_pin.sym} 420 -220 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 380 -250 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 420 -250 0 0 {name=l55 lab=vss}
T {keeper: the stack node never floats while disabled, wide enough to hold it at vss against ckprev edges} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M12 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l56 lab=track_s}
C {lab_pin.sym} 620 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 580 -400 0 0 {name=l58 lab=prev_n}
C {lab_pin.sym} 620 -400 0 0 {name=l59 lab=vdd}
T {NOR2, wide so the track pulse starts soon after the gap} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=M13 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 0 {name=l60 lab=track}
C {lab_pin.sym} 820 -430 0 0 {name=l61 lab=track_s}
C {lab_pin.sym} 780 -400 0 0 {name=l62 lab=ck_slow}
C {lab_pin.sym} 820 -400 0 0 {name=l63 lab=vdd}
T {with M12 for a fast pulse start. Its gate follows ck through R1, because driven from ck its channel charge lifted track to 1.96 V at ff before M15 took over} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -280 0 0 {name=l64 lab=track}
C {lab_pin.sym} 620 -220 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 580 -250 0 0 {name=l66 lab=prev_n}
C {lab_pin.sym} 620 -250 0 0 {name=l67 lab=vss}
T {only holds track low while disabled} 640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -250 0 0 {name=M15 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -280 0 0 {name=l68 lab=track}
C {lab_pin.sym} 820 -220 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 780 -250 0 0 {name=l70 lab=ck}
C {lab_pin.sym} 820 -250 0 0 {name=l71 lab=vss}
T {ends the pulse. Low threshold, so it takes over from M13 early in the ck edge and shunts the kick on track} 840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M16 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l72 lab=track_s}
C {lab_pin.sym} 620 -70 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l74 lab=prev_n}
C {lab_pin.sym} 620 -100 0 0 {name=l75 lab=vss}
T {keeper: grounds the stack node whenever its upper device is off, so ck edges cannot lift it above vdd. 12 um holds it above -0.06 V at ff while M12's overlap pulls it down as prev_n falls} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M17 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 0 {name=l76 lab=track_1}
C {lab_pin.sym} 1020 -430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l78 lab=track}
C {lab_pin.sym} 1020 -400 0 0 {name=l79 lab=vdd}
T {releases the bottom plates one gate after the pulse starts. 1.5 um, because a wider one pulls track_1 below vss as track falls} 1040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l80 lab=track_1}
C {lab_pin.sym} 1020 -220 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 980 -250 0 0 {name=l82 lab=track}
C {lab_pin.sym} 1020 -250 0 0 {name=l83 lab=vss}
T {minimum, low threshold so it shunts the kick of the rising track} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 0 {name=l100 lab=cmp_n}
C {lab_pin.sym} 1820 -430 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l102 lab=ck}
C {lab_pin.sym} 1820 -400 0 0 {name=l103 lab=vdd}
T {NAND2 of ck and the enable} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=M24 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -370 0 0 {name=l104 lab=cmp_n}
C {lab_pin.sym} 2020 -430 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l106 lab=en}
C {lab_pin.sym} 2020 -400 0 0 {name=l107 lab=vdd}
T {holds cmp_n while disabled} 2040 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -250 0 0 {name=M25 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 0 {name=l108 lab=cmp_n}
C {lab_pin.sym} 1820 -220 0 0 {name=l109 lab=cmp_s}
C {lab_pin.sym} 1780 -250 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1820 -250 0 0 {name=l111 lab=vss}
T {en above ck keeps ck edges off cmp_n} 1840 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=M26 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l112 lab=cmp_s}
C {lab_pin.sym} 2020 -220 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1980 -250 0 0 {name=l114 lab=ck}
C {lab_pin.sym} 2020 -250 0 0 {name=l115 lab=vss}
T {fast fall of cmp_n} 2040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -280 0 0 {name=l116 lab=cmp_s}
C {lab_pin.sym} 2220 -220 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 2180 -250 0 0 {name=l118 lab=en_n}
C {lab_pin.sym} 2220 -250 0 0 {name=l119 lab=vss}
T {keeper while disabled} 2240 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M28 L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -370 0 0 {name=l120 lab=ckcmp}
C {lab_pin.sym} 2420 -430 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l122 lab=cmp_n}
C {lab_pin.sym} 2420 -400 0 0 {name=l123 lab=vdd}
T {drives seven comparator tails and the route, about 100 fF} 2440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -250 0 0 {name=M29 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -280 0 0 {name=l124 lab=ckcmp}
C {lab_pin.sym} 2420 -220 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 2380 -250 0 0 {name=l126 lab=cmp_n}
C {lab_pin.sym} 2420 -250 0 0 {name=l127 lab=vss}
T {resets the comparators} 2440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=C7 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -730 0 0 {name=l128 lab=en}
C {lab_pin.sym} 600 -670 0 0 {name=l129 lab=vss}
T {decouples en, about 140 fF, so the clocked gates on it cannot kick it above vdd} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -700 0 0 {name=C8 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -730 0 0 {name=l130 lab=en_n}
C {lab_pin.sym} 800 -670 0 0 {name=l131 lab=vss}
T {decouples en_n the same way} 840 -660 0 0 0.2 0.2 {}
C {capa.sym} 2600 -300 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} 2600 -330 0 0 {name=l132 lab=ckcmp}
C {lab_pin.sym} 2600 -270 0 0 {name=l133 lab=vss}
T {wire estimate, clock route across the slice} 2640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M30 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l134 lab=outp}
C {lab_pin.sym} 20 230 0 0 {name=l135 lab=inp}
C {lab_pin.sym} -20 200 0 0 {name=l136 lab=gate_p}
C {lab_pin.sym} 20 200 0 0 {name=l137 lab=inp}
T {switch, 10 um: about 30 ps with the 215 fF hold capacitor and the slice. Isolated well tied to its input} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l138 lab=bottom_p}
C {lab_pin.sym} 220 230 0 0 {name=l139 lab=inp}
C {lab_pin.sym} 180 200 0 0 {name=l140 lab=gate_p}
C {lab_pin.sym} 220 200 0 0 {name=l141 lab=bottom_p}
T {brings the bottom plate to the input} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M32 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l142 lab=pgate_p}
C {lab_pin.sym} 620 230 0 0 {name=l143 lab=bottom_p}
C {lab_pin.sym} 580 200 0 0 {name=l144 lab=track}
C {lab_pin.sym} 620 200 0 0 {name=l145 lab=bottom_p}
T {starts the pass device quickly. Low threshold, so it pulls pgate_p down early in the track edge. 3 um, because its drain overlap lifts pgate_p above vdd as track rises} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l146 lab=pgate_p}
C {lab_pin.sym} 820 170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l148 lab=track}
C {lab_pin.sym} 820 200 0 0 {name=l149 lab=vdd}
T {turns the pass device off before the gate falls} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l150 lab=bottom_p}
C {lab_pin.sym} 1020 230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l152 lab=track_1}
C {lab_pin.sym} 1020 200 0 0 {name=l153 lab=vss}
T {grounds the bottom plate once the switch is off, so the top plate follows the gate down} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=M36 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l158 lab=top_p}
C {lab_pin.sym} 20 420 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l160 lab=gate_p}
C {lab_pin.sym} 20 450 0 0 {name=l161 lab=top_p}
T {recharges the bootstrap capacitor within the hold, sees Vin + VDD} 40 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 450 0 0 {name=M37 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 480 0 0 {name=l162 lab=gate_p}
C {lab_pin.sym} 220 420 0 0 {name=l163 lab=top_p}
C {lab_pin.sym} 180 450 0 0 {name=l164 lab=pgate_p}
C {lab_pin.sym} 220 450 0 0 {name=l165 lab=top_p}
T {pass device onto the switch gate, sized for the larger switch} 240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 450 0 0 {name=M38 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l166 lab=gate_p}
C {lab_pin.sym} 420 480 0 0 {name=l167 lab=pull_p}
C {lab_pin.sym} 380 450 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 420 450 0 0 {name=l169 lab=vss}
T {gate pull-down cascode, 5 V: drain at Vin + VDD, its static gate keeps ck edges off the switch gate. Two 8 um fingers: the 4 um finger bin has no valid model at tt} 440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M39 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l170 lab=pull_p}
C {lab_pin.sym} 620 480 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 580 450 0 0 {name=l172 lab=ck}
C {lab_pin.sym} 620 450 0 0 {name=l173 lab=vss}
T {sampling edge, 8 um pulls the cascode source down in about 10 ps} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M40 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 730 0 0 {name=l174 lab=pull_p}
C {lab_pin.sym} 1020 670 0 0 {name=l175 lab=park_s}
C {lab_pin.sym} 980 700 0 0 {name=l176 lab=ck}
C {lab_pin.sym} 1020 700 0 0 {name=l177 lab=vdd}
T {inverter with the sampling device, the one gate between ck and the sampling edge. It parks the cascode off while ck is low} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 450 0 0 {name=M41 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l178 lab=gate_p}
C {lab_pin.sym} 1220 480 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1180 450 0 0 {name=l180 lab=prev_n}
C {lab_pin.sym} 1220 450 0 0 {name=l181 lab=vss}
T {keeps the gate low for the rest of hold} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 450 0 0 {name=C1 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 420 0 0 {name=l182 lab=top_p}
C {lab_pin.sym} 800 480 0 0 {name=l183 lab=bottom_p}
T {bootstrap, about 360 fF, so the switch keeps about 1.5 V of overdrive} 840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 450 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 420 0 0 {name=l184 lab=outp}
C {lab_pin.sym} 1000 480 0 0 {name=l185 lab=vss}
T {hold, about 215 fF: kickback and pedestal against settling from the CTLE} 1040 490 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 600 670 0 0 {name=l186 lab=gate_p}
C {lab_pin.sym} 600 730 0 0 {name=l187 lab=vss}
C {capa.sym} 800 700 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 800 670 0 0 {name=l188 lab=outp}
C {lab_pin.sym} 800 730 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M42 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l190 lab=outn}
C {lab_pin.sym} 1420 230 0 0 {name=l191 lab=inn}
C {lab_pin.sym} 1380 200 0 0 {name=l192 lab=gate_n}
C {lab_pin.sym} 1420 200 0 0 {name=l193 lab=inn}
T {switch, 10 um: about 30 ps with the 215 fF hold capacitor and the slice. Isolated well tied to its input} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M43 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l194 lab=bottom_n}
C {lab_pin.sym} 1620 230 0 0 {name=l195 lab=inn}
C {lab_pin.sym} 1580 200 0 0 {name=l196 lab=gate_n}
C {lab_pin.sym} 1620 200 0 0 {name=l197 lab=bottom_n}
T {brings the bottom plate to the input} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=M44 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l198 lab=pgate_n}
C {lab_pin.sym} 2020 230 0 0 {name=l199 lab=bottom_n}
C {lab_pin.sym} 1980 200 0 0 {name=l200 lab=track}
C {lab_pin.sym} 2020 200 0 0 {name=l201 lab=bottom_n}
T {as M32} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 230 0 0 {name=l202 lab=pgate_n}
C {lab_pin.sym} 2220 170 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l204 lab=track}
C {lab_pin.sym} 2220 200 0 0 {name=l205 lab=vdd}
T {turns the pass device off before the gate falls} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l206 lab=bottom_n}
C {lab_pin.sym} 2420 230 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2380 200 0 0 {name=l208 lab=track_1}
C {lab_pin.sym} 2420 200 0 0 {name=l209 lab=vss}
T {grounds the bottom plate once the switch is off, so the top plate follows the gate down} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 450 0 0 {name=M48 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 480 0 0 {name=l214 lab=top_n}
C {lab_pin.sym} 1420 420 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1380 450 0 0 {name=l216 lab=gate_n}
C {lab_pin.sym} 1420 450 0 0 {name=l217 lab=top_n}
T {recharges the bootstrap capacitor within the hold, sees Vin + VDD} 1440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=M49 L=0.15 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 480 0 0 {name=l218 lab=gate_n}
C {lab_pin.sym} 1620 420 0 0 {name=l219 lab=top_n}
C {lab_pin.sym} 1580 450 0 0 {name=l220 lab=pgate_n}
C {lab_pin.sym} 1620 450 0 0 {name=l221 lab=top_n}
T {pass device onto the switch gate, sized for the larger switch} 1640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 450 0 0 {name=M50 L=0.5 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l222 lab=gate_n}
C {lab_pin.sym} 1820 480 0 0 {name=l223 lab=pull_n}
C {lab_pin.sym} 1780 450 0 0 {name=l224 lab=vdd}
C {lab_pin.sym} 1820 450 0 0 {name=l225 lab=vss}
T {gate pull-down cascode, 5 V: drain at Vin + VDD, its static gate keeps ck edges off the switch gate. Two 8 um fingers: the 4 um finger bin has no valid model at tt} 1840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M51 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 0 {name=l226 lab=pull_n}
C {lab_pin.sym} 2020 480 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1980 450 0 0 {name=l228 lab=ck}
C {lab_pin.sym} 2020 450 0 0 {name=l229 lab=vss}
T {sampling edge, 8 um pulls the cascode source down in about 10 ps} 2040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 700 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 730 0 0 {name=l230 lab=pull_n}
C {lab_pin.sym} 2420 670 0 0 {name=l231 lab=park_s}
C {lab_pin.sym} 2380 700 0 0 {name=l232 lab=ck}
C {lab_pin.sym} 2420 700 0 0 {name=l233 lab=vdd}
T {inverter with the sampling device, the one gate between ck and the sampling edge. It parks the cascode off while ck is low} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 450 0 0 {name=M53 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 420 0 0 {name=l234 lab=gate_n}
C {lab_pin.sym} 2620 480 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2580 450 0 0 {name=l236 lab=prev_n}
C {lab_pin.sym} 2620 450 0 0 {name=l237 lab=vss}
T {keeps the gate low for the rest of hold} 2640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 450 0 0 {name=C3 model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 420 0 0 {name=l238 lab=top_n}
C {lab_pin.sym} 2200 480 0 0 {name=l239 lab=bottom_n}
T {bootstrap, about 360 fF, so the switch keeps about 1.5 V of overdrive} 2240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 450 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 420 0 0 {name=l240 lab=outn}
C {lab_pin.sym} 2400 480 0 0 {name=l241 lab=vss}
T {hold, about 215 fF: kickback and pedestal against settling from the CTLE} 2440 490 0 0 0.2 0.2 {}
C {capa.sym} 2000 700 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 2000 670 0 0 {name=l242 lab=gate_n}
C {lab_pin.sym} 2000 730 0 0 {name=l243 lab=vss}
C {capa.sym} 2200 700 0 0 {name=Cw5 m=1 value=10f}
C {lab_pin.sym} 2200 670 0 0 {name=l244 lab=outn}
C {lab_pin.sym} 2200 730 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -400 0 0 {name=C9 model=cap_mim_m3_1 W=2.4 L=2.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -430 0 0 {name=l246 lab=track}
C {lab_pin.sym} 1200 -370 0 0 {name=l247 lab=vss}
T {about 15 fF, softens the ck kick on track through M15. 2.4 um gains back at ss the pulse start that R1, M16, M32 and M44 cost} 1240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=R1 W=0.35 L=0.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l256 lab=ck_slow}
C {lab_pin.sym} 1400 -370 0 0 {name=l257 lab=ck}
C {lab_pin.sym} 1380 -400 0 0 {name=l258 lab=vss}
T {about 1.5 kohm at ff. With M13's gate it delays M13's turn-off until M15 holds track, so its channel charge lands on a falling node. More resistance slows the pulse start at ss} 1440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l259 lab=track_1}
C {lab_pin.sym} 1220 -70 0 0 {name=l260 lab=track_1}
C {lab_pin.sym} 1180 -100 0 0 {name=l261 lab=ck}
C {lab_pin.sym} 1220 -100 0 0 {name=l262 lab=vss}
T {dummy of half M18's width. Its channel forms as ck rises while track_1 is low and takes back the charge that M18 gives up as track falls. It has no channel while track_1 is high} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C10 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l248 lab=pull_p}
C {lab_pin.sym} 1200 730 0 0 {name=l249 lab=vss}
T {softens the ck kick on pull_p, costs a few ps on the sampling edge} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 700 0 0 {name=C11 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 670 0 0 {name=l250 lab=pull_n}
C {lab_pin.sym} 2600 730 0 0 {name=l251 lab=vss}
T {as C10} 2640 740 0 0 0.2 0.2 {}
T {Cw2 to Cw5 are wire estimates: switch gate and the held output routed to seven comparators} 0 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 450 0 0 {name=C12 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 420 0 0 {name=l252 lab=outp}
C {lab_pin.sym} 2800 480 0 0 {name=l253 lab=ckcmp}
T {about 25 fF: the rising comparator clock returns the charge that the seven signal gates draw from the hold node as their channels form, so the held common mode stays near the ladder centre} 2840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 450 0 0 {name=C13 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 420 0 0 {name=l254 lab=outn}
C {lab_pin.sym} 3000 480 0 0 {name=l255 lab=ckcmp}
T {as C12} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=M55 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 980 0 0 {name=l263 lab=park_s}
C {lab_pin.sym} 1020 920 0 0 {name=l264 lab=vdd}
C {lab_pin.sym} 980 950 0 0 {name=l265 lab=en_n}
C {lab_pin.sym} 1020 950 0 0 {name=l266 lab=vdd}
T {cuts M40 and M52 while disabled. In idle M41 holds gate_p low, so each low half of ck would drive current from M40 through the cascode into M41 and swing pull_p with C10, 133 uA a side at ss} 1040 990 0 0 0.2 0.2 {}
