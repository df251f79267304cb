CTLE gain, peaking, bandwidth and output common mode

* SUPPLIES, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vrefp refp 0 1.4
Vrefn refn 0 1.0
Vbias vbias 0 {vdd}
Ibias vbias ibias 20u
Ven en_drive 0 {vdd}
Ren en_drive en 1k

* 100 OHM DIFFERENTIAL SOURCE
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50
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

* OUTPUT PROBE
* A differential test current, switched on after the gain sweep, gives the
* output pole from the output impedance.
Iop 0 outp dc 0 ac 0
Ion 0 outn dc 0 ac 0

.control
* OPERATING POINT
op
let out_cm = (v(outp) + v(outn)) / 2
let ladder_mid = (v(refp) + v(refn)) / 2
let cm_error = (out_cm - ladder_mid) * 1000
let supply = -i(vdd) * 1000
echo "out_cm_v = $&out_cm"
echo "cm_error_mv = $&cm_error"
echo "supply_ma = $&supply"

* SMALL-SIGNAL RESPONSE
ac dec 100 1e6 20e9
let gain = mag((v(outp) - v(outn)) / (v(rxp) - v(rxn)))
let f = real(frequency)
let last = length(f) - 1
let dc_gain = gain[0]

* gain at 1 GHz, interpolated in log frequency
let k = 1
while k < last
  if f[k] >= 1e9
    break
  end
  let k = k + 1
end
if f[k] < 1e9
  echo "error: the sweep stops below 1 GHz"
  let stop = no_such_vector
end
let w = (log(1e9) - log(f[k-1])) / (log(f[k]) - log(f[k-1]))
let g1 = gain[k-1] + w * (gain[k] - gain[k-1])
let peaking_db = 20 * log10(g1 / dc_gain)

* -3 dB point above the peak
let peak = vecmax(gain)
let k = 0
while k < last
  if gain[k] >= peak
    break
  end
  let k = k + 1
end
let limit = peak / sqrt(2)
while k < last
  if gain[k] < limit
    break
  end
  let k = k + 1
end
if gain[k] >= limit
  echo "error: the gain stays within 3 dB of its peak up to the end of the sweep"
  let stop = no_such_vector
end
let w = (gain[k-1] - limit) / (gain[k-1] - gain[k])
let bw_ghz = exp(log(f[k-1]) + w * (log(f[k]) - log(f[k-1]))) / 1e9
echo "dc_gain = $&dc_gain"
echo "peaking_db = $&peaking_db"
echo "bw_ghz = $&bw_ghz"

* OUTPUT POLE
alter vsp acmag = 0
alter vsn acmag = 0
alter iop acmag = 0.5
alter ion acmag = 0.5
alter ion acphase = 180
ac dec 100 1e6 20e9
let zout = mag(v(outp) - v(outn)) / 0.5
let f = real(frequency)
let last = length(f) - 1
let limit = zout[0] / sqrt(2)
let k = 0
while k < last
  if zout[k] < limit
    break
  end
  let k = k + 1
end
if zout[k] >= limit
  echo "error: the output impedance stays within 3 dB up to the end of the sweep"
  let stop = no_such_vector
end
let w = (zout[k-1] - limit) / (zout[k-1] - zout[k])
let out_pole_ghz = exp(log(f[k-1]) + w * (log(f[k]) - log(f[k-1]))) / 1e9
echo "out_pole_ghz = $&out_pole_ghz"
.endc
.end
