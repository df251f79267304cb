track-and-hold pair on neighbouring phases

* SUPPLY AND ENABLES
Vdd vdd 0 {vdd}
Venafe enafe_src 0 {vdd}
Renafe enafe_src en_afe 1k
Venclk enclk_src 0 {vdd}
Renclk enclk_src en_clk 1k

* SAMPLING PHASES
* ph0 to ph2 are ck[k-2] to ck[k], 500 MHz, 500 ps apart, 40 ps edges through 50 ohm.
Vph0 ph0_src 0 pulse(0 {vdd} 1.0n 40p 40p 960p 2n)
Vph1 ph1_src 0 pulse(0 {vdd} 1.5n 40p 40p 960p 2n)
Vph2 ph2_src 0 pulse(0 {vdd} 2.0n 40p 40p 960p 2n)
Rph0 ph0_src ph0 50
Rph1 ph1_src ph1 50
Rph2 ph2_src ph2 50

* CTLE WITH ITS REFERENCES AND BIAS
* The line is a 100 ohm differential source at the CTLE input common mode. The differential
* input is +500 mV until 8.6 ns, -500 mV until 16.6 ns, zero until 20.6 ns, then 60 mV.
* The full-scale steps give the settling error, the last step the tracking bandwidth.
* The figures are measured from the waveforms by track_hold_post.py.
Vrefp refp 0 1.4
Vrefn refn 0 1.0
Vbias vbias 0 {vdd}
Ibias vbias ibias 20u
Vcm line_cm 0 1.1
Vsigp sigp line_cm pwl(0 0.25 8.6n 0.25 8.62n -0.25 16.6n -0.25 16.62n 0 20.6n 0 20.62n 0.03)
Vsign sign line_cm pwl(0 -0.25 8.6n -0.25 8.62n 0.25 16.6n 0.25 16.62n 0 20.6n 0 20.62n -0.03)
Rlinep sigp rxp 50
Rlinen sign rxn 50
xctle rxp rxn inp inn refp refn ibias vbn en_afe vdd 0 rx_ctle

* TRACK-AND-HOLDS
xtha inp inn outpa outna ph0 ph1 en_afe en_clk ckcmpa vdd 0 rx_track_hold
xthb inp inn outpb outnb ph1 ph2 en_afe en_clk ckcmpb vdd 0 rx_track_hold

* FLASH SLICES AND THE TWO TRACK-AND-HOLDS NOT SIMULATED
.include ../build/xschem/flash_slice.spice
xslicea outpa outna refp refn ckcmpa da0 da1 da2 da3 da4 da5 da6 vdd 0 flash_slice
xsliceb outpb outnb refp refn ckcmpb db0 db1 db2 db3 db4 db5 db6 vdd 0 flash_slice
* Each latch output sees a flip-flop input and its wire, as in the lane.
Clda0 da0 0 8f
Clda1 da1 0 8f
Clda2 da2 0 8f
Clda3 da3 0 8f
Clda4 da4 0 8f
Clda5 da5 0 8f
Clda6 da6 0 8f
Cldb0 db0 0 8f
Cldb1 db1 0 8f
Cldb2 db2 0 8f
Cldb3 db3 0 8f
Cldb4 db4 0 8f
Cldb5 db5 0 8f
Cldb6 db6 0 8f
Cidlep inp 0 20f
Cidlen inn 0 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* BIASED RUN
tran 2p 24n
wrdata stress_biased.txt all

* UNBIASED RUN
* CTLE off, so its outputs rise to vdd. en_clk stays high, so only the gating keeps the switches open.
alter venafe dc = 0
alter @vsigp[pwl] = [ 0 0 1n 0 ]
alter @vsign[pwl] = [ 0 0 1n 0 ]
tran 2p 6n
wrdata stress_unbiased.txt all
.endc

.end
