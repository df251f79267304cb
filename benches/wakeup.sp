Figrix front-end wake-up from idle, en_afe to valid slice codes

* afe_wakeup_ns runs from en_afe rising to the capture edge after which every slice's code
* equals its final code, with en_clk raised one word (16 ns) after en_afe.

.include ../build/xschem/flash_slice.spice
.include ../spice/rx_afe.spice

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.4
Rrefp refp_src refp 5
Vrefn refn_src 0 1.0
Rrefn refn_src refn 5
Ibias vdd ibias 20u

* ENABLES
* Idle until 6 ns, then en_afe, and en_clk one word later as the sequencer steps.
Ven_afe en_afe_src 0 pwl(0 0 6n 0 6.1n {vdd})
Ren_afe en_afe_src en_afe 1k
Ven_clk en_clk_src 0 pwl(0 0 22n 0 22.1n {vdd})
Ren_clk en_clk_src en_clk 1k

* BENCH CLOCKS
* 500 MHz I and Q phases, 60 ps 20-80 % edges, through 50 ohm, running through idle.
Vcki_p cki_p_src 0 pulse(0 {vdd} 1n 100p 100p 900p 2n)
Vcki_n cki_n_src 0 pulse(0 {vdd} 2n 100p 100p 900p 2n)
Vckq_p ckq_p_src 0 pulse(0 {vdd} 1.5n 100p 100p 900p 2n)
Vckq_n ckq_n_src 0 pulse(0 {vdd} 2.5n 100p 100p 900p 2n)
Rcki_p cki_p_src cki_p 50
Rcki_n cki_n_src cki_n 50
Rckq_p ckq_p_src ckq_p 50
Rckq_n ckq_n_src ckq_n 50

* INTERPOLATOR CODES
* Code 0 on I and 32 on Q, static through 1 kohm per line.
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0
Rpi_quad_i0 code_low pi_quad_i0 1k
Rpi_quad_i1 code_low pi_quad_i1 1k
Rpi_weight_i0 code_low pi_weight_i0 1k
Rpi_weight_i1 code_low pi_weight_i1 1k
Rpi_weight_i2 code_low pi_weight_i2 1k
Rpi_weight_i3 code_low pi_weight_i3 1k
Rpi_weight_i4 code_low pi_weight_i4 1k
Rpi_weight_i5 code_low pi_weight_i5 1k
Rpi_weight_i6 code_low pi_weight_i6 1k
Rpi_weight_i7 code_low pi_weight_i7 1k
Rpi_weight_i8 code_low pi_weight_i8 1k
Rpi_weight_i9 code_low pi_weight_i9 1k
Rpi_weight_i10 code_low pi_weight_i10 1k
Rpi_weight_i11 code_low pi_weight_i11 1k
Rpi_weight_i12 code_low pi_weight_i12 1k
Rpi_weight_i13 code_low pi_weight_i13 1k
Rpi_weight_i14 code_low pi_weight_i14 1k
Rpi_weight_i15 code_low pi_weight_i15 1k
Rpi_weight_i16 code_low pi_weight_i16 1k
Rpi_weight_i17 code_low pi_weight_i17 1k
Rpi_weight_i18 code_low pi_weight_i18 1k
Rpi_weight_i19 code_low pi_weight_i19 1k
Rpi_weight_i20 code_low pi_weight_i20 1k
Rpi_weight_i21 code_low pi_weight_i21 1k
Rpi_weight_i22 code_low pi_weight_i22 1k
Rpi_weight_i23 code_low pi_weight_i23 1k
Rpi_weight_i24 code_low pi_weight_i24 1k
Rpi_weight_i25 code_low pi_weight_i25 1k
Rpi_weight_i26 code_low pi_weight_i26 1k
Rpi_weight_i27 code_low pi_weight_i27 1k
Rpi_weight_i28 code_low pi_weight_i28 1k
Rpi_weight_i29 code_low pi_weight_i29 1k
Rpi_weight_i30 code_low pi_weight_i30 1k
Rpi_quad_q0 code_high pi_quad_q0 1k
Rpi_quad_q1 code_low pi_quad_q1 1k
Rpi_weight_q0 code_high pi_weight_q0 1k
Rpi_weight_q1 code_high pi_weight_q1 1k
Rpi_weight_q2 code_high pi_weight_q2 1k
Rpi_weight_q3 code_high pi_weight_q3 1k
Rpi_weight_q4 code_high pi_weight_q4 1k
Rpi_weight_q5 code_high pi_weight_q5 1k
Rpi_weight_q6 code_high pi_weight_q6 1k
Rpi_weight_q7 code_high pi_weight_q7 1k
Rpi_weight_q8 code_high pi_weight_q8 1k
Rpi_weight_q9 code_high pi_weight_q9 1k
Rpi_weight_q10 code_high pi_weight_q10 1k
Rpi_weight_q11 code_high pi_weight_q11 1k
Rpi_weight_q12 code_high pi_weight_q12 1k
Rpi_weight_q13 code_high pi_weight_q13 1k
Rpi_weight_q14 code_high pi_weight_q14 1k
Rpi_weight_q15 code_high pi_weight_q15 1k
Rpi_weight_q16 code_high pi_weight_q16 1k
Rpi_weight_q17 code_high pi_weight_q17 1k
Rpi_weight_q18 code_high pi_weight_q18 1k
Rpi_weight_q19 code_high pi_weight_q19 1k
Rpi_weight_q20 code_high pi_weight_q20 1k
Rpi_weight_q21 code_high pi_weight_q21 1k
Rpi_weight_q22 code_high pi_weight_q22 1k
Rpi_weight_q23 code_high pi_weight_q23 1k
Rpi_weight_q24 code_high pi_weight_q24 1k
Rpi_weight_q25 code_high pi_weight_q25 1k
Rpi_weight_q26 code_high pi_weight_q26 1k
Rpi_weight_q27 code_high pi_weight_q27 1k
Rpi_weight_q28 code_high pi_weight_q28 1k
Rpi_weight_q29 code_high pi_weight_q29 1k
Rpi_weight_q30 code_high pi_weight_q30 1k

* INPUT
* A steady differential input through 50 ohm per side, centred on the termination's 1.1 V.
* The pins see about 250 mV and the slices about +150 mV, midway between two thresholds,
* so every slice settles with d0 to d4 high and d5, d6 low.
Vinp inp_src 0 1.35
Vinn inn_src 0 0.85
Rinp inp_src rxp 50
Rinn inn_src rxn 50

* FRONT END
xafe rxp rxn vdd vdd vdd vdd vdd vdd 0 ibias refp refn cki_p cki_n ckq_p ckq_n
+ pi_quad_i0 pi_quad_i1 pi_weight_i0 pi_weight_i1 pi_weight_i2 pi_weight_i3 pi_weight_i4 pi_weight_i5 pi_weight_i6 pi_weight_i7 pi_weight_i8 pi_weight_i9 pi_weight_i10 pi_weight_i11 pi_weight_i12 pi_weight_i13 pi_weight_i14 pi_weight_i15 pi_weight_i16 pi_weight_i17 pi_weight_i18 pi_weight_i19 pi_weight_i20 pi_weight_i21 pi_weight_i22 pi_weight_i23 pi_weight_i24 pi_weight_i25 pi_weight_i26 pi_weight_i27 pi_weight_i28 pi_weight_i29 pi_weight_i30
+ pi_quad_q0 pi_quad_q1 pi_weight_q0 pi_weight_q1 pi_weight_q2 pi_weight_q3 pi_weight_q4 pi_weight_q5 pi_weight_q6 pi_weight_q7 pi_weight_q8 pi_weight_q9 pi_weight_q10 pi_weight_q11 pi_weight_q12 pi_weight_q13 pi_weight_q14 pi_weight_q15 pi_weight_q16 pi_weight_q17 pi_weight_q18 pi_weight_q19 pi_weight_q20 pi_weight_q21 pi_weight_q22 pi_weight_q23 pi_weight_q24 pi_weight_q25 pi_weight_q26 pi_weight_q27 pi_weight_q28 pi_weight_q29 pi_weight_q30
+ en_afe en_clk
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6
+ ck0 ck1 ck2 ck3 rx_afe

* LOGIC LOADS
* A flip-flop input and its wire on every latch output and clock copy.
Cld0_0 d0_0 0 8f
Cld0_1 d0_1 0 8f
Cld0_2 d0_2 0 8f
Cld0_3 d0_3 0 8f
Cld0_4 d0_4 0 8f
Cld0_5 d0_5 0 8f
Cld0_6 d0_6 0 8f
Cld1_0 d1_0 0 8f
Cld1_1 d1_1 0 8f
Cld1_2 d1_2 0 8f
Cld1_3 d1_3 0 8f
Cld1_4 d1_4 0 8f
Cld1_5 d1_5 0 8f
Cld1_6 d1_6 0 8f
Cld2_0 d2_0 0 8f
Cld2_1 d2_1 0 8f
Cld2_2 d2_2 0 8f
Cld2_3 d2_3 0 8f
Cld2_4 d2_4 0 8f
Cld2_5 d2_5 0 8f
Cld2_6 d2_6 0 8f
Cld3_0 d3_0 0 8f
Cld3_1 d3_1 0 8f
Cld3_2 d3_2 0 8f
Cld3_3 d3_3 0 8f
Cld3_4 d3_4 0 8f
Cld3_5 d3_5 0 8f
Cld3_6 d3_6 0 8f
Clck0 ck0 0 10f
Clck1 ck1 0 10f
Clck2 ck2 0 10f
Clck3 ck3 0 10f

.save v(en_afe) v(en_clk) v(refp) v(refn) v(xafe.ctlep) v(xafe.ctlen) v(ck0) v(ck1) v(ck2) v(ck3) v(d0_0) v(d0_1) v(d0_2) v(d0_3) v(d0_4) v(d0_5) v(d0_6) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d3_0) v(d3_1) v(d3_2) v(d3_3) v(d3_4) v(d3_5) v(d3_6)

.control
set wr_vecnames
set wr_singlescale
tran 5p 76n
wrdata wakeup.txt v(en_afe) v(en_clk) v(refp) v(refn) v(xafe.ctlep) v(xafe.ctlen) v(ck0) v(ck1) v(ck2) v(ck3) v(d0_0) v(d0_1) v(d0_2) v(d0_3) v(d0_4) v(d0_5) v(d0_6) v(d1_0) v(d1_1) v(d1_2) v(d1_3) v(d1_4) v(d1_5) v(d1_6) v(d2_0) v(d2_1) v(d2_2) v(d2_3) v(d2_4) v(d2_5) v(d2_6) v(d3_0) v(d3_1) v(d3_2) v(d3_3) v(d3_4) v(d3_5) v(d3_6)
.endc
.end
