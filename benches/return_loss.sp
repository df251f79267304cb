Differential return loss at the pins

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vrefp refp 0 1.4
Vrefn refn 0 1.0
Vbias vbias 0 {vdd}
Ibias vbias ibias 20u
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* 100 OHM DIFFERENTIAL PORT
* Two 50 ohm legs in antiphase drive the differential mode alone, so an
* unbalanced front end is judged as a mixed-mode Sdd11 would judge it.
Vpp pp 0 dc 0 ac 0.5
Vpn pn 0 dc 0 ac -0.5
Rpp pp ap 50
Rpn pn an 50
Cbp ap rxp 1u
Cbn an rxn 1u

* PADS, TERMINATION AND CTLE
Cmp rxp 0 140f
Cmn rxn 0 140f
xpadp rxp vdd 0 rx_pad
xpadn rxn vdd 0 rx_pad
xterm rxp rxn vdd 0 rx_termination
xctle rxp rxn outp outn refp refn ibias vbn en vdd 0 rx_ctle

* TRACK-AND-HOLD LOAD
* Estimates per side: 100 fF for the block that tracks, 10 fF for each of
* the three that hold, and the 25 fF wire of the lane.
Cwp outp 0 25f
Cwn outn 0 25f
Cthp outp 0 130f
Cthn outn 0 130f

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1 1e9
let zin = (v(rxp) - v(rxn)) / ((i(vpn) - i(vpp)) / 2)
wrdata zin.txt zin
.endc
.end
