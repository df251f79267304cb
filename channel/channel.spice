* FOUR SECTIONS
* Skin (R-L) and dielectric (R-C) branches take turns over four sections of
* 12.5 ps and 50 ohm, each at four times its per-section value, so each section
* carries one branch of each kind. The 50 ps period puts a stopband near 10 GHz,
* where the loss is beyond 80 dB.
* The branches fit R ~ sqrt(f) and G ~ f from 20 MHz to 20 GHz, scaled together
* to 14.0 dB differential loss at 1 GHz between 50 ohm terminations. That loss is
* several times what FR-4 material data give for 30 cm.
* The branch values are printed by scripts/fit_channel.py.
.subckt fr4_cell a b gnd params: loss=1
L1 a s1 0.625n
Rskin1 s1 n1 {0.5422*loss}
Lskin1 s1 n1 {3.452n*loss}
C1 n1 gnd 0.25p
Rdiel1 n1 d1 {17.74k/loss}
Cdiel1 d1 gnd {0.2243p*loss}

L2 n1 s2 0.625n
Rskin2 s2 n2 {0.7024*loss}
Lskin2 s2 n2 {0.5590n*loss}
C2 n2 gnd 0.25p
Rdiel2 n2 d2 {3.125k/loss}
Cdiel2 d2 gnd {0.1592p*loss}

L3 n2 s3 0.625n
Rskin3 s3 n3 {2.518*loss}
Lskin3 s3 n3 {0.2504n*loss}
C3 n3 gnd 0.25p
Rdiel3 n3 d3 {364.1/loss}
Cdiel3 d3 gnd {0.1708p*loss}

L4 n3 s4 0.625n
Rskin4 s4 b {7.202*loss}
Lskin4 s4 b {0.08955n*loss}
C4 b gnd 0.25p
Rdiel4 b d4 {37.83/loss}
Cdiel4 d4 gnd {0.2054p*loss}
.ends

* 7.5 CM SPAN
.subckt fr4_span a b gnd params: loss=1
x1 a n1 gnd fr4_cell loss={loss}
x2 n1 n2 gnd fr4_cell loss={loss}
x3 n2 n3 gnd fr4_cell loss={loss}
x4 n3 n4 gnd fr4_cell loss={loss}
x5 n4 n5 gnd fr4_cell loss={loss}
x6 n5 n6 gnd fr4_cell loss={loss}
x7 n6 n7 gnd fr4_cell loss={loss}
x8 n7 n8 gnd fr4_cell loss={loss}
x9 n8 n9 gnd fr4_cell loss={loss}
x10 n9 b gnd fr4_cell loss={loss}
.ends

* ONE SIDE, VIA TO VIA
.subckt fr4_line near far gnd params: loss=1
Lvia1 near v1 0.3n
Cvia1 v1 gnd 0.4p
Rdc1 v1 m0 1.5
x1 m0 m1 gnd fr4_span loss={loss}
x2 m1 m2 gnd fr4_span loss={loss}
x3 m2 m3 gnd fr4_span loss={loss}
x4 m3 m4 gnd fr4_span loss={loss}
Rdc2 m4 v2 1.5
Lvia2 v2 far 0.3n
Cvia2 far gnd 0.4p
.ends

* CHANNEL
* loss scales every skin and dielectric branch and must be above 0.
.subckt channel txp txn rxp rxn gnd params: loss=1
Cpadtxp txp gnd 200f
Cpadtxn txn gnd 200f

xlinep txp linep gnd fr4_line loss={loss}
xlinen txn linen gnd fr4_line loss={loss}

* Board AC coupling near the receiver
Cacp linep rxp 100n
Cacn linen rxn 100n

* Receiver pad metal, the ESD diodes being in rx_pad
Cpadrxp rxp gnd 140f
Cpadrxn rxn gnd 140f
.ends
