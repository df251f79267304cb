Figrix flash slice alone, resolve time 20 mV beyond each ladder reference

* SLICE
Xslice inp inn refp refn ckc d0 d1 d2 d3 d4 d5 d6 vdd 0 flash_slice

* SUPPLY AND LADDER REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp 0 1.4
Vrefn refn 0 1.0

* HELD INPUT
* Each step sits 20 mV to one side of a ladder reference (0, +-108, +-212 and +-300 mV
* differential) and changes in the reset phase, so every measured decision flips the latch.
* The source resistance and capacitor stand for the track-and-hold switch and hold capacitor.
* Unlike the lane's hold capacitor the source stays connected, so the comparators' kickback is
* restored within about 80 ps.
Vinp inp_src 0 PWL(0n 1.2000 2.5n 1.2000 2.55n 1.0400 4.5n 1.0400 4.55n 1.0600 6.5n 1.0600 6.55n 1.0400
+ 8.5n 1.0400 8.55n 1.0840 10.5n 1.0840 10.55n 1.1040 12.5n 1.1040 12.55n 1.0840
+ 14.5n 1.0840 14.55n 1.1360 16.5n 1.1360 16.55n 1.1560 18.5n 1.1560 18.55n 1.1360
+ 20.5n 1.1360 20.55n 1.1900 22.5n 1.1900 22.55n 1.2100 24.5n 1.2100 24.55n 1.1900
+ 26.5n 1.1900 26.55n 1.2440 28.5n 1.2440 28.55n 1.2640 30.5n 1.2640 30.55n 1.2440
+ 32.5n 1.2440 32.55n 1.2960 34.5n 1.2960 34.55n 1.3160 36.5n 1.3160 36.55n 1.2960
+ 38.5n 1.2960 38.55n 1.3400 40.5n 1.3400 40.55n 1.3600 42.5n 1.3600 42.55n 1.3400
+ 44.5n 1.3400)
Vinn inn_src 0 PWL(0n 1.2000 2.5n 1.2000 2.55n 1.3600 4.5n 1.3600 4.55n 1.3400 6.5n 1.3400 6.55n 1.3600
+ 8.5n 1.3600 8.55n 1.3160 10.5n 1.3160 10.55n 1.2960 12.5n 1.2960 12.55n 1.3160
+ 14.5n 1.3160 14.55n 1.2640 16.5n 1.2640 16.55n 1.2440 18.5n 1.2440 18.55n 1.2640
+ 20.5n 1.2640 20.55n 1.2100 22.5n 1.2100 22.55n 1.1900 24.5n 1.1900 24.55n 1.2100
+ 26.5n 1.2100 26.55n 1.1560 28.5n 1.1560 28.55n 1.1360 30.5n 1.1360 30.55n 1.1560
+ 32.5n 1.1560 32.55n 1.1040 34.5n 1.1040 34.55n 1.0840 36.5n 1.0840 36.55n 1.1040
+ 38.5n 1.1040 38.55n 1.0600 40.5n 1.0600 40.55n 1.0400 42.5n 1.0400 42.55n 1.0600
+ 44.5n 1.0600)
Rinp inp_src inp 300
Rinn inn_src inn 300
Chold_p inp 0 200f
Chold_n inn 0 200f

* COMPARATOR CLOCK
Vck ck_src 0 PULSE(0 {vdd} 1n 40p 40p 0.96n 2n)
Rck ck_src ckc 50

* FLIP-FLOP INPUTS AND WIRE
Cload0 d0 0 10f
Cload1 d1 0 10f
Cload2 d2 0 10f
Cload3 d3 0 10f
Cload4 d4 0 10f
Cload5 d5 0 10f
Cload6 d6 0 10f

.control
set num_threads=1
tran 2p 45.5n
let half = v(vdd)[0] / 2
meas tran d0_rise trig v(ckc) val=$&half rise=1 td=4.7n targ v(d0) val=$&half rise=1 td=4.7n
meas tran d0_fall trig v(ckc) val=$&half rise=1 td=6.7n targ v(d0) val=$&half fall=1 td=6.7n
meas tran d1_rise trig v(ckc) val=$&half rise=1 td=10.7n targ v(d1) val=$&half rise=1 td=10.7n
meas tran d1_fall trig v(ckc) val=$&half rise=1 td=12.7n targ v(d1) val=$&half fall=1 td=12.7n
meas tran d2_rise trig v(ckc) val=$&half rise=1 td=16.7n targ v(d2) val=$&half rise=1 td=16.7n
meas tran d2_fall trig v(ckc) val=$&half rise=1 td=18.7n targ v(d2) val=$&half fall=1 td=18.7n
meas tran d3_rise trig v(ckc) val=$&half rise=1 td=22.7n targ v(d3) val=$&half rise=1 td=22.7n
meas tran d3_fall trig v(ckc) val=$&half rise=1 td=24.7n targ v(d3) val=$&half fall=1 td=24.7n
meas tran d4_rise trig v(ckc) val=$&half rise=1 td=28.7n targ v(d4) val=$&half rise=1 td=28.7n
meas tran d4_fall trig v(ckc) val=$&half rise=1 td=30.7n targ v(d4) val=$&half fall=1 td=30.7n
meas tran d5_rise trig v(ckc) val=$&half rise=1 td=34.7n targ v(d5) val=$&half rise=1 td=34.7n
meas tran d5_fall trig v(ckc) val=$&half rise=1 td=36.7n targ v(d5) val=$&half fall=1 td=36.7n
meas tran d6_rise trig v(ckc) val=$&half rise=1 td=40.7n targ v(d6) val=$&half rise=1 td=40.7n
meas tran d6_fall trig v(ckc) val=$&half rise=1 td=42.7n targ v(d6) val=$&half fall=1 td=42.7n
let worst = 0
let worst = max(worst, d0_rise)
let worst = max(worst, d0_fall)
let worst = max(worst, d1_rise)
let worst = max(worst, d1_fall)
let worst = max(worst, d2_rise)
let worst = max(worst, d2_fall)
let worst = max(worst, d3_rise)
let worst = max(worst, d3_fall)
let worst = max(worst, d4_rise)
let worst = max(worst, d4_fall)
let worst = max(worst, d5_rise)
let worst = max(worst, d5_fall)
let worst = max(worst, d6_rise)
let worst = max(worst, d6_fall)
let resolve_ps = worst * 1e12
echo "resolve_time_ps = $&resolve_ps"
.endc

.end
