v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -570 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -540 0 0 {name=p3 lab=refp}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=refn}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=ckc}
C {opin.sym} -600 -450 0 0 {name=p6 lab=d0}
C {opin.sym} -600 -420 0 0 {name=p7 lab=d1}
C {opin.sym} -600 -390 0 0 {name=p8 lab=d2}
C {opin.sym} -600 -360 0 0 {name=p9 lab=d3}
C {opin.sym} -600 -330 0 0 {name=p10 lab=d4}
C {opin.sym} -600 -300 0 0 {name=p11 lab=d5}
C {opin.sym} -600 -270 0 0 {name=p12 lab=d6}
C {iopin.sym} -600 -240 0 0 {name=p13 lab=vdd}
C {iopin.sym} -600 -210 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 600 0 0 {name=R0 W=8 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 570 0 0 {name=p15 lab=t1}
C {lab_pin.sym} -300 630 0 0 {name=p16 lab=refn}
C {lab_pin.sym} -320 600 0 0 {name=p17 lab=vss}
T {134 ohm: tap kickback balanced against the held input. The ends stay at 50 mV so the outer taps sit at +-150 mV} -280 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 500 0 0 {name=R1 W=8 L=1.61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 470 0 0 {name=p18 lab=t2}
C {lab_pin.sym} -300 530 0 0 {name=p19 lab=t1}
C {lab_pin.sym} -320 500 0 0 {name=p20 lab=vss}
T {118 ohm, 44 mV: with R2 and R3 the inner taps are spread to +-54 and +-106 mV, which cancels the gain of 0.92 to 0.94 that the held signal still has at ss and tt} -280 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 400 0 0 {name=R2 W=8 L=2.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 370 0 0 {name=p21 lab=t3}
C {lab_pin.sym} -300 430 0 0 {name=p22 lab=t2}
C {lab_pin.sym} -320 400 0 0 {name=p23 lab=vss}
T {139 ohm, 52 mV} -280 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 300 0 0 {name=R3 W=8 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 270 0 0 {name=p24 lab=t4}
C {lab_pin.sym} -300 330 0 0 {name=p25 lab=t3}
C {lab_pin.sym} -320 300 0 0 {name=p26 lab=vss}
T {145 ohm, 54 mV} -280 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 200 0 0 {name=R4 W=8 L=2.27 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 170 0 0 {name=p27 lab=t5}
C {lab_pin.sym} -300 230 0 0 {name=p28 lab=t4}
C {lab_pin.sym} -320 200 0 0 {name=p29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 100 0 0 {name=R5 W=8 L=2.14 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 70 0 0 {name=p30 lab=t6}
C {lab_pin.sym} -300 130 0 0 {name=p31 lab=t5}
C {lab_pin.sym} -320 100 0 0 {name=p32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=R6 W=8 L=1.61 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -30 0 0 {name=p33 lab=t7}
C {lab_pin.sym} -300 30 0 0 {name=p34 lab=t6}
C {lab_pin.sym} -320 0 0 0 {name=p35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 -100 0 0 {name=R7 W=8 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -130 0 0 {name=p36 lab=refp}
C {lab_pin.sym} -300 -70 0 0 {name=p37 lab=t7}
C {lab_pin.sym} -320 -100 0 0 {name=p38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 500 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 470 0 0 {name=p39 lab=t5}
C {lab_pin.sym} -100 530 0 0 {name=p40 lab=t3}
T {holds the tap difference through kickback} -80 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 400 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 370 0 0 {name=p41 lab=t6}
C {lab_pin.sym} -100 430 0 0 {name=p42 lab=t2}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 300 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 270 0 0 {name=p43 lab=t7}
C {lab_pin.sym} -100 330 0 0 {name=p44 lab=t1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 200 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 170 0 0 {name=p45 lab=refp}
C {lab_pin.sym} -100 230 0 0 {name=p46 lab=refn}
C {strongarm.sym} 300 0 0 0 {name=xc0}
C {lab_pin.sym} 220 -60 0 0 {name=p47 lab=inp}
C {lab_pin.sym} 220 -40 0 0 {name=p48 lab=inn}
C {lab_pin.sym} 220 -20 0 0 {name=p49 lab=t1}
C {lab_pin.sym} 220 0 0 0 {name=p50 lab=t7}
C {lab_pin.sym} 220 20 0 0 {name=p51 lab=ckc}
C {lab_pin.sym} 380 -60 2 0 {name=p52 lab=cp0}
C {lab_pin.sym} 380 -40 2 0 {name=p53 lab=cn0}
C {lab_pin.sym} 220 40 0 0 {name=p54 lab=vdd}
C {lab_pin.sym} 220 60 0 0 {name=p55 lab=vss}
C {sr_latch.sym} 300 300 0 0 {name=xl0}
C {lab_pin.sym} 220 270 0 0 {name=p56 lab=cn0}
C {lab_pin.sym} 220 290 0 0 {name=p57 lab=cp0}
C {lab_pin.sym} 380 270 2 0 {name=p58 lab=d0}
C {lab_pin.sym} 380 290 2 0 {name=p59 lab=db0}
C {lab_pin.sym} 220 310 0 0 {name=p60 lab=vdd}
C {lab_pin.sym} 220 330 0 0 {name=p61 lab=vss}
C {strongarm.sym} 700 0 0 0 {name=xc1}
C {lab_pin.sym} 620 -60 0 0 {name=p62 lab=inp}
C {lab_pin.sym} 620 -40 0 0 {name=p63 lab=inn}
C {lab_pin.sym} 620 -20 0 0 {name=p64 lab=t2}
C {lab_pin.sym} 620 0 0 0 {name=p65 lab=t6}
C {lab_pin.sym} 620 20 0 0 {name=p66 lab=ckc}
C {lab_pin.sym} 780 -60 2 0 {name=p67 lab=cp1}
C {lab_pin.sym} 780 -40 2 0 {name=p68 lab=cn1}
C {lab_pin.sym} 620 40 0 0 {name=p69 lab=vdd}
C {lab_pin.sym} 620 60 0 0 {name=p70 lab=vss}
C {sr_latch.sym} 700 300 0 0 {name=xl1}
C {lab_pin.sym} 620 270 0 0 {name=p71 lab=cn1}
C {lab_pin.sym} 620 290 0 0 {name=p72 lab=cp1}
C {lab_pin.sym} 780 270 2 0 {name=p73 lab=d1}
C {lab_pin.sym} 780 290 2 0 {name=p74 lab=db1}
C {lab_pin.sym} 620 310 0 0 {name=p75 lab=vdd}
C {lab_pin.sym} 620 330 0 0 {name=p76 lab=vss}
C {strongarm.sym} 1100 0 0 0 {name=xc2}
C {lab_pin.sym} 1020 -60 0 0 {name=p77 lab=inp}
C {lab_pin.sym} 1020 -40 0 0 {name=p78 lab=inn}
C {lab_pin.sym} 1020 -20 0 0 {name=p79 lab=t3}
C {lab_pin.sym} 1020 0 0 0 {name=p80 lab=t5}
C {lab_pin.sym} 1020 20 0 0 {name=p81 lab=ckc}
C {lab_pin.sym} 1180 -60 2 0 {name=p82 lab=cp2}
C {lab_pin.sym} 1180 -40 2 0 {name=p83 lab=cn2}
C {lab_pin.sym} 1020 40 0 0 {name=p84 lab=vdd}
C {lab_pin.sym} 1020 60 0 0 {name=p85 lab=vss}
C {sr_latch.sym} 1100 300 0 0 {name=xl2}
C {lab_pin.sym} 1020 270 0 0 {name=p86 lab=cn2}
C {lab_pin.sym} 1020 290 0 0 {name=p87 lab=cp2}
C {lab_pin.sym} 1180 270 2 0 {name=p88 lab=d2}
C {lab_pin.sym} 1180 290 2 0 {name=p89 lab=db2}
C {lab_pin.sym} 1020 310 0 0 {name=p90 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=p91 lab=vss}
C {strongarm.sym} 1500 0 0 0 {name=xc3}
C {lab_pin.sym} 1420 -60 0 0 {name=p92 lab=inp}
C {lab_pin.sym} 1420 -40 0 0 {name=p93 lab=inn}
C {lab_pin.sym} 1420 -20 0 0 {name=p94 lab=t4}
C {lab_pin.sym} 1420 0 0 0 {name=p95 lab=t4}
C {lab_pin.sym} 1420 20 0 0 {name=p96 lab=ckc}
C {lab_pin.sym} 1580 -60 2 0 {name=p97 lab=cp3}
C {lab_pin.sym} 1580 -40 2 0 {name=p98 lab=cn3}
C {lab_pin.sym} 1420 40 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 1420 60 0 0 {name=p100 lab=vss}
C {sr_latch.sym} 1500 300 0 0 {name=xl3}
C {lab_pin.sym} 1420 270 0 0 {name=p101 lab=cn3}
C {lab_pin.sym} 1420 290 0 0 {name=p102 lab=cp3}
C {lab_pin.sym} 1580 270 2 0 {name=p103 lab=d3}
C {lab_pin.sym} 1580 290 2 0 {name=p104 lab=db3}
C {lab_pin.sym} 1420 310 0 0 {name=p105 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=p106 lab=vss}
C {strongarm.sym} 1900 0 0 0 {name=xc4}
C {lab_pin.sym} 1820 -60 0 0 {name=p107 lab=inp}
C {lab_pin.sym} 1820 -40 0 0 {name=p108 lab=inn}
C {lab_pin.sym} 1820 -20 0 0 {name=p109 lab=t5}
C {lab_pin.sym} 1820 0 0 0 {name=p110 lab=t3}
C {lab_pin.sym} 1820 20 0 0 {name=p111 lab=ckc}
C {lab_pin.sym} 1980 -60 2 0 {name=p112 lab=cp4}
C {lab_pin.sym} 1980 -40 2 0 {name=p113 lab=cn4}
C {lab_pin.sym} 1820 40 0 0 {name=p114 lab=vdd}
C {lab_pin.sym} 1820 60 0 0 {name=p115 lab=vss}
C {sr_latch.sym} 1900 300 0 0 {name=xl4}
C {lab_pin.sym} 1820 270 0 0 {name=p116 lab=cn4}
C {lab_pin.sym} 1820 290 0 0 {name=p117 lab=cp4}
C {lab_pin.sym} 1980 270 2 0 {name=p118 lab=d4}
C {lab_pin.sym} 1980 290 2 0 {name=p119 lab=db4}
C {lab_pin.sym} 1820 310 0 0 {name=p120 lab=vdd}
C {lab_pin.sym} 1820 330 0 0 {name=p121 lab=vss}
C {strongarm.sym} 2300 0 0 0 {name=xc5}
C {lab_pin.sym} 2220 -60 0 0 {name=p122 lab=inp}
C {lab_pin.sym} 2220 -40 0 0 {name=p123 lab=inn}
C {lab_pin.sym} 2220 -20 0 0 {name=p124 lab=t6}
C {lab_pin.sym} 2220 0 0 0 {name=p125 lab=t2}
C {lab_pin.sym} 2220 20 0 0 {name=p126 lab=ckc}
C {lab_pin.sym} 2380 -60 2 0 {name=p127 lab=cp5}
C {lab_pin.sym} 2380 -40 2 0 {name=p128 lab=cn5}
C {lab_pin.sym} 2220 40 0 0 {name=p129 lab=vdd}
C {lab_pin.sym} 2220 60 0 0 {name=p130 lab=vss}
C {sr_latch.sym} 2300 300 0 0 {name=xl5}
C {lab_pin.sym} 2220 270 0 0 {name=p131 lab=cn5}
C {lab_pin.sym} 2220 290 0 0 {name=p132 lab=cp5}
C {lab_pin.sym} 2380 270 2 0 {name=p133 lab=d5}
C {lab_pin.sym} 2380 290 2 0 {name=p134 lab=db5}
C {lab_pin.sym} 2220 310 0 0 {name=p135 lab=vdd}
C {lab_pin.sym} 2220 330 0 0 {name=p136 lab=vss}
C {strongarm.sym} 2700 0 0 0 {name=xc6}
C {lab_pin.sym} 2620 -60 0 0 {name=p137 lab=inp}
C {lab_pin.sym} 2620 -40 0 0 {name=p138 lab=inn}
C {lab_pin.sym} 2620 -20 0 0 {name=p139 lab=t7}
C {lab_pin.sym} 2620 0 0 0 {name=p140 lab=t1}
C {lab_pin.sym} 2620 20 0 0 {name=p141 lab=ckc}
C {lab_pin.sym} 2780 -60 2 0 {name=p142 lab=cp6}
C {lab_pin.sym} 2780 -40 2 0 {name=p143 lab=cn6}
C {lab_pin.sym} 2620 40 0 0 {name=p144 lab=vdd}
C {lab_pin.sym} 2620 60 0 0 {name=p145 lab=vss}
C {sr_latch.sym} 2700 300 0 0 {name=xl6}
C {lab_pin.sym} 2620 270 0 0 {name=p146 lab=cn6}
C {lab_pin.sym} 2620 290 0 0 {name=p147 lab=cp6}
C {lab_pin.sym} 2780 270 2 0 {name=p148 lab=d6}
C {lab_pin.sym} 2780 290 2 0 {name=p149 lab=db6}
C {lab_pin.sym} 2620 310 0 0 {name=p150 lab=vdd}
C {lab_pin.sym} 2620 330 0 0 {name=p151 lab=vss}
