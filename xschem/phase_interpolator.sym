v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -410 80 -410 {}
L 4 -80 410 80 410 {}
L 4 -80 -410 -80 410 {}
L 4 80 -410 80 410 {}
B 5 -102.5 -392.5 -97.5 -387.5 {name=ckip dir=in}
L 7 -100 -390 -80 -390 {}
T {ckip} -76 -395 0 0 0.15 0.15 {}
B 5 -102.5 -372.5 -97.5 -367.5 {name=ckin dir=in}
L 7 -100 -370 -80 -370 {}
T {ckin} -76 -375 0 0 0.15 0.15 {}
B 5 -102.5 -352.5 -97.5 -347.5 {name=ckqp dir=in}
L 7 -100 -350 -80 -350 {}
T {ckqp} -76 -355 0 0 0.15 0.15 {}
B 5 -102.5 -332.5 -97.5 -327.5 {name=ckqn dir=in}
L 7 -100 -330 -80 -330 {}
T {ckqn} -76 -335 0 0 0.15 0.15 {}
B 5 -102.5 -312.5 -97.5 -307.5 {name=q0 dir=in}
L 7 -100 -310 -80 -310 {}
T {q0} -76 -315 0 0 0.15 0.15 {}
B 5 -102.5 -292.5 -97.5 -287.5 {name=q1 dir=in}
L 7 -100 -290 -80 -290 {}
T {q1} -76 -295 0 0 0.15 0.15 {}
B 5 -102.5 -272.5 -97.5 -267.5 {name=w0 dir=in}
L 7 -100 -270 -80 -270 {}
T {w0} -76 -275 0 0 0.15 0.15 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=w1 dir=in}
L 7 -100 -250 -80 -250 {}
T {w1} -76 -255 0 0 0.15 0.15 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=w2 dir=in}
L 7 -100 -230 -80 -230 {}
T {w2} -76 -235 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=w3 dir=in}
L 7 -100 -210 -80 -210 {}
T {w3} -76 -215 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=w4 dir=in}
L 7 -100 -190 -80 -190 {}
T {w4} -76 -195 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=w5 dir=in}
L 7 -100 -170 -80 -170 {}
T {w5} -76 -175 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=w6 dir=in}
L 7 -100 -150 -80 -150 {}
T {w6} -76 -155 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=w7 dir=in}
L 7 -100 -130 -80 -130 {}
T {w7} -76 -135 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=w8 dir=in}
L 7 -100 -110 -80 -110 {}
T {w8} -76 -115 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=w9 dir=in}
L 7 -100 -90 -80 -90 {}
T {w9} -76 -95 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=w10 dir=in}
L 7 -100 -70 -80 -70 {}
T {w10} -76 -75 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=w11 dir=in}
L 7 -100 -50 -80 -50 {}
T {w11} -76 -55 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=w12 dir=in}
L 7 -100 -30 -80 -30 {}
T {w12} -76 -35 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=w13 dir=in}
L 7 -100 -10 -80 -10 {}
T {w13} -76 -15 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=w14 dir=in}
L 7 -100 10 -80 10 {}
T {w14} -76 5 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=w15 dir=in}
L 7 -100 30 -80 30 {}
T {w15} -76 25 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=w16 dir=in}
L 7 -100 50 -80 50 {}
T {w16} -76 45 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=w17 dir=in}
L 7 -100 70 -80 70 {}
T {w17} -76 65 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=w18 dir=in}
L 7 -100 90 -80 90 {}
T {w18} -76 85 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=w19 dir=in}
L 7 -100 110 -80 110 {}
T {w19} -76 105 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=w20 dir=in}
L 7 -100 130 -80 130 {}
T {w20} -76 125 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=w21 dir=in}
L 7 -100 150 -80 150 {}
T {w21} -76 145 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=w22 dir=in}
L 7 -100 170 -80 170 {}
T {w22} -76 165 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=w23 dir=in}
L 7 -100 190 -80 190 {}
T {w23} -76 185 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=w24 dir=in}
L 7 -100 210 -80 210 {}
T {w24} -76 205 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=w25 dir=in}
L 7 -100 230 -80 230 {}
T {w25} -76 225 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=w26 dir=in}
L 7 -100 250 -80 250 {}
T {w26} -76 245 0 0 0.15 0.15 {}
B 5 -102.5 267.5 -97.5 272.5 {name=w27 dir=in}
L 7 -100 270 -80 270 {}
T {w27} -76 265 0 0 0.15 0.15 {}
B 5 -102.5 287.5 -97.5 292.5 {name=w28 dir=in}
L 7 -100 290 -80 290 {}
T {w28} -76 285 0 0 0.15 0.15 {}
B 5 -102.5 307.5 -97.5 312.5 {name=w29 dir=in}
L 7 -100 310 -80 310 {}
T {w29} -76 305 0 0 0.15 0.15 {}
B 5 -102.5 327.5 -97.5 332.5 {name=w30 dir=in}
L 7 -100 330 -80 330 {}
T {w30} -76 325 0 0 0.15 0.15 {}
B 5 97.5 -392.5 102.5 -387.5 {name=outp dir=out}
L 7 80 -390 100 -390 {}
T {outp} 76 -395 0 1 0.15 0.15 {}
B 5 97.5 -372.5 102.5 -367.5 {name=outn dir=out}
L 7 80 -370 100 -370 {}
T {outn} 76 -375 0 1 0.15 0.15 {}
B 5 -102.5 347.5 -97.5 352.5 {name=vbn dir=inout}
L 7 -100 350 -80 350 {}
T {vbn} -76 345 0 0 0.15 0.15 {}
B 5 -102.5 367.5 -97.5 372.5 {name=vdd dir=inout}
L 7 -100 370 -80 370 {}
T {vdd} -76 365 0 0 0.15 0.15 {}
B 5 -102.5 387.5 -97.5 392.5 {name=vss dir=inout}
L 7 -100 390 -80 390 {}
T {vss} -76 385 0 0 0.15 0.15 {}
T {@symname} -70 415 0 0 0.2 0.2 {}
T {@name} -80 -430 0 0 0.2 0.2 {}
