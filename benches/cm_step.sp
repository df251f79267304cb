Figrix input common-mode step from the far end, recovery at the pins

.include ../channel/channel.spice

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.4
Rrefp refp_src refp 5
Vrefn refn_src 0 1.0
Rrefn refn_src refn 5
Ibias vdd ibias 20u
Ven en_src 0 {vdd}
Ren en_src en 1k

* FAR END
* Both legs rise from 0 to 0.9 V at 1 us with the transmitter's 60 ps 20-80 % edge, as a
* driver that powers up or is enabled again. The differential input stays zero.
Vtxp txp_src 0 pwl(0 0 1u 0 1.0001u 0.9)
Vtxn txn_src 0 pwl(0 0 1u 0 1.0001u 0.9)
Rtxp txp_src txp 50
Rtxn txn_src txn 50
xch txp txn rxp rxn 0 channel

* PADS, TERMINATION AND CTLE
xpadp rxp vdd 0 rx_pad
xpadn rxn vdd 0 rx_pad
xterm rxp rxn vdd 0 rx_termination
xctle rxp rxn outp outn refp refn ibias vbn en vdd 0 rx_ctle

* TRACK-AND-HOLD LOAD
* Estimates per side as in the CTLE bench: 100 fF for the block that tracks, 10 fF for
* each of the three that hold, and the 25 fF wire of the lane.
Cwp outp 0 25f
Cwn outn 0 25f
Cthp outp 0 130f
Cthn outn 0 130f

* COMMON-MODE RESISTANCE
* A second termination with its pins tied, fed by 1 A of AC current, gives the centre-tap
* divider's Thevenin resistance in series with the two 50 ohm legs. It carries no DC current,
* so it does not disturb the transient.
xtermt rxt rxt vdd 0 rx_termination
Itest 0 rxt dc 0 ac 1

.save v(rxp) v(rxn) v(outp) v(outn) v(rxt)

.control
set wr_vecnames
set wr_singlescale

* RC CHECK
* The recovery sees the receiver's common-mode resistance, the far end's two 50 ohm legs in
* parallel and both 100 nF coupling capacitors.
ac lin 1 1k 1k
let receiver_ohm = real(v(rxt))
let rc_tau = (receiver_ohm + 25) * 200e-9
echo "cm_receiver_ohm = $&receiver_ohm"
echo "cm_rc_tau_s = $&rc_tau" > cm_step_tau.txt

* STEP
tran 10n 1.6m 0 500n
wrdata cm_step.txt v(rxp) v(rxn) v(outp) v(outn)
.endc
.end
