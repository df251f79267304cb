* Figrix receive lane analog front end
* Each block group has its own supply port, so its supply current can be metered apart.

.subckt rx_afe rxp rxn vdd_termination vdd_ctle vdd_track_hold vdd_slices vdd_interpolators vdd_clock_buffers vss ibias refp refn cki_p cki_n ckq_p ckq_n
+ pi_quad_i0 pi_quad_i1 pi_weight_i0 pi_weight_i1 pi_weight_i2 pi_weight_i3 pi_weight_i4 pi_weight_i5 pi_weight_i6 pi_weight_i7 pi_weight_i8 pi_weight_i9 pi_weight_i10 pi_weight_i11 pi_weight_i12 pi_weight_i13 pi_weight_i14 pi_weight_i15 pi_weight_i16 pi_weight_i17 pi_weight_i18 pi_weight_i19 pi_weight_i20 pi_weight_i21 pi_weight_i22 pi_weight_i23 pi_weight_i24 pi_weight_i25 pi_weight_i26 pi_weight_i27 pi_weight_i28 pi_weight_i29 pi_weight_i30
+ pi_quad_q0 pi_quad_q1 pi_weight_q0 pi_weight_q1 pi_weight_q2 pi_weight_q3 pi_weight_q4 pi_weight_q5 pi_weight_q6 pi_weight_q7 pi_weight_q8 pi_weight_q9 pi_weight_q10 pi_weight_q11 pi_weight_q12 pi_weight_q13 pi_weight_q14 pi_weight_q15 pi_weight_q16 pi_weight_q17 pi_weight_q18 pi_weight_q19 pi_weight_q20 pi_weight_q21 pi_weight_q22 pi_weight_q23 pi_weight_q24 pi_weight_q25 pi_weight_q26 pi_weight_q27 pi_weight_q28 pi_weight_q29 pi_weight_q30
+ en_afe en_clk
+ d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6
+ d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6
+ d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6
+ d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6
+ ck0 ck1 ck2 ck3

* PADS AND TERMINATION
xpadp rxp vdd_termination vss rx_pad
xpadn rxn vdd_termination vss rx_pad
xterm rxp rxn vdd_termination vss rx_termination

* CTLE
xctle rxp rxn ctlep ctlen refp refn ibias vbn en_afe vdd_ctle vss rx_ctle
cwctlep ctlep vss 25f  $ wire estimate, CTLE to four track-and-holds
cwctlen ctlen vss 25f  $ wire estimate

* TRACK-AND-HOLDS
xth0 ctlep ctlen s0p s0n ck3 ck0 en_afe en_clk ckc0 vdd_track_hold vss rx_track_hold
xth1 ctlep ctlen s1p s1n ck0 ck1 en_afe en_clk ckc1 vdd_track_hold vss rx_track_hold
xth2 ctlep ctlen s2p s2n ck1 ck2 en_afe en_clk ckc2 vdd_track_hold vss rx_track_hold
xth3 ctlep ctlen s3p s3n ck2 ck3 en_afe en_clk ckc3 vdd_track_hold vss rx_track_hold

* FLASH SLICES
xsl0 s0p s0n refp refn ckc0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 vdd_slices vss flash_slice
xsl1 s1p s1n refp refn ckc1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 d1_6 vdd_slices vss flash_slice
xsl2 s2p s2n refp refn ckc2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 d2_6 vdd_slices vss flash_slice
xsl3 s3p s3n refp refn ckc3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 d3_6 vdd_slices vss flash_slice

* PHASE INTERPOLATORS
xpii cki_p cki_n ckq_p ckq_n pi_quad_i0 pi_quad_i1 pi_weight_i0 pi_weight_i1 pi_weight_i2 pi_weight_i3 pi_weight_i4 pi_weight_i5 pi_weight_i6 pi_weight_i7 pi_weight_i8 pi_weight_i9 pi_weight_i10 pi_weight_i11 pi_weight_i12 pi_weight_i13 pi_weight_i14 pi_weight_i15 pi_weight_i16 pi_weight_i17 pi_weight_i18 pi_weight_i19 pi_weight_i20 pi_weight_i21 pi_weight_i22 pi_weight_i23 pi_weight_i24 pi_weight_i25 pi_weight_i26 pi_weight_i27 pi_weight_i28 pi_weight_i29 pi_weight_i30 pii_p pii_n vbn vdd_interpolators vss phase_interpolator
xpiq cki_p cki_n ckq_p ckq_n pi_quad_q0 pi_quad_q1 pi_weight_q0 pi_weight_q1 pi_weight_q2 pi_weight_q3 pi_weight_q4 pi_weight_q5 pi_weight_q6 pi_weight_q7 pi_weight_q8 pi_weight_q9 pi_weight_q10 pi_weight_q11 pi_weight_q12 pi_weight_q13 pi_weight_q14 pi_weight_q15 pi_weight_q16 pi_weight_q17 pi_weight_q18 pi_weight_q19 pi_weight_q20 pi_weight_q21 pi_weight_q22 pi_weight_q23 pi_weight_q24 pi_weight_q25 pi_weight_q26 pi_weight_q27 pi_weight_q28 pi_weight_q29 pi_weight_q30 piq_p piq_n vbn vdd_interpolators vss phase_interpolator

* CLOCK BUFFERS
xcbi pii_p pii_n ck0 ck2 vbn vdd_clock_buffers vss clock_buffer
xcbq piq_p piq_n ck1 ck3 vbn vdd_clock_buffers vss clock_buffer
cwck0 ck0 vss 30f  $ wire estimate, buffer to two track-and-holds and the logic
cwck1 ck1 vss 30f  $ wire estimate, buffer to two track-and-holds and the logic
cwck2 ck2 vss 30f  $ wire estimate, buffer to two track-and-holds and the logic
cwck3 ck3 vss 30f  $ wire estimate, buffer to two track-and-holds and the logic

.ends rx_afe
