Figrix flash slice resolve time behind a clocked track-and-hold, 20 mV beyond each threshold

* SLICE BEHIND ITS TRACK-AND-HOLD
* Wired as slice 0 of the lane: the track pulse runs from the rise of ck3 to the rise of ck0,
* and the track-and-hold hands the comparator clock to the slice.
.include ../build/xschem/flash_slice.spice
xth ctlep ctlen sp sn ck3 ck0 en_afe en_clk ckc vdd 0 rx_track_hold
xslice sp sn refp refn ckc d0 d1 d2 d3 d4 d5 d6 vdd 0 flash_slice

* SUPPLY, ENABLES AND LADDER REFERENCES
Vdd vdd 0 {vdd}
Venafe enafe_src 0 {vdd}
Renafe enafe_src en_afe 1k
Venclk enclk_src 0 {vdd}
Renclk enclk_src en_clk 1k
Vrefp refp 0 1.4
Vrefn refn 0 1.0

* SAMPLING PHASES
* ck3 and ck0 of the lane's four 500 MHz phases, 100 ps edges through 50 ohm. ck0 rises at
* 1 ns and every 2 ns after, ck3 half a period earlier.
Vck3 ck3_src 0 pulse(0 {vdd} 0.5n 100p 100p 900p 2n)
Rck3 ck3_src ck3 50
Vck0 ck0_src 0 pulse(0 {vdd} 1.0n 100p 100p 900p 2n)
Rck0 ck0_src ck0 50

* CTLE OUTPUT
* The CTLE's output resistance per side at the ladder centre. Its output pole with one
* track-and-hold tracking lies near 1.6 GHz at tt, about 370 fF against 270 ohm, of which about
* 290 fF sit behind the switch (hold capacitor, comparator gates, wire). The other 80 fF stand
* for the CTLE drains and output wire and the three idle track-and-holds.
Vinp inp_src 0 DC 1.2
Vinn inn_src 0 DC 1.2
Rinp inp_src ctlep 270
Rinn inn_src ctlen 270
Cctlep ctlep 0 80f
Cctlen ctlen 0 80f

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
set wr_singlescale
set wr_vecnames

* THRESHOLDS AND RESOLVE STEPS
* The overdrive is taken from each comparator's own threshold, found behind the track-and-hold
* by a seven-step binary search to within 1.25 mV. Inputs are set in the hold phase, 1 ns before
* the deciding rise of ck0, and tracked onto the hold capacitors, so the kickback stays on the
* held signal as in the lane. Two cycles at zero input follow the operating point, and each
* search starts with one cycle at the ideal level to settle the jump from the previous one.
* Right after its search each comparator gets three decisions, 20 mV below its threshold,
* 20 mV above and 20 mV below again, so the second sets the latch and the third clears it.
* They follow the search directly because the track-and-hold settles a full-scale step only to
* about 2 %, and a jump across the full scale would eat the overdrive. Each measured decision is
* logged with a window around its clock edge, and resolve_post.py takes the times from the
* waveforms.
let window = 0.16
let period = 2n
let edge = 5n
let short_runs = 0
stop when time > 4n
tran 10p 400n
foreach j 0 1 2 3 4 5 6
  let ideal = ($j - 3) * 0.1
  let lo = ideal - window
  let hi = ideal + window
  let vp = 1.2 + ideal / 2
  let vn = 1.2 - ideal / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let edge = edge + period
  let tnext = edge - 1n
  delete all
  stop when time > $&tnext
  resume
  repeat 7
    let mid = (lo + hi) / 2
    let vp = 1.2 + mid / 2
    let vn = 1.2 - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let tread = edge + 0.95n
    delete all
    stop when time > $&tread
    resume
    let last = length(time) - 1
    if time[last] < tread
      let short_runs = short_runs + 1
    end
    if v(d$j)[last] > v(vdd)[last] / 2
      let hi = mid
    else
      let lo = mid
    end
    let edge = edge + period
    let tnext = edge - 1n
    delete all
    stop when time > $&tnext
    resume
  end
  let found = (lo + hi) / 2
  let found_mv = found * 1000
  echo "threshold_mv_d$j = $&found_mv"

  foreach step 1 2 3
    let side = -1
    if $step = 2
      let side = 1
    end
    let level = found + side * 0.02
    let vp = 1.2 + level / 2
    let vn = 1.2 - level / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let from_ns = (edge - 0.5n) * 1e9
    let to_ns = (edge + 1.5n) * 1e9
    if $step = 2
      echo "resolve step d$j rise $&from_ns $&to_ns"
    end
    if $step = 3
      echo "resolve step d$j fall $&from_ns $&to_ns"
    end
    let edge = edge + period
    let tnext = edge - 1n
    delete all
    stop when time > $&tnext
    resume
  end
end
let tend = edge
delete all
stop when time > $&tend
resume
let last = length(time) - 1
if time[last] < tend
  let short_runs = short_runs + 1
end
if short_runs > 0
  echo "resolve bench failed: the transient stopped short $&short_runs times"
end
wrdata resolve_wave.txt v(vdd) v(ckc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)

* NODE VOLTAGES
* Highest and lowest voltage reached by the comparator and latch nets of the slice, to hold
* against the rating of the 1.8 V devices.
let peak = 0
let low = 0
foreach net d0 xslice.cp0 xslice.cn0 xslice.db0 xslice.xc0_xl xslice.xc0_xr xslice.xc0_tail xslice.xl0_n1 xslice.xl0_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d1 xslice.cp1 xslice.cn1 xslice.db1 xslice.xc1_xl xslice.xc1_xr xslice.xc1_tail xslice.xl1_n1 xslice.xl1_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d2 xslice.cp2 xslice.cn2 xslice.db2 xslice.xc2_xl xslice.xc2_xr xslice.xc2_tail xslice.xl2_n1 xslice.xl2_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d3 xslice.cp3 xslice.cn3 xslice.db3 xslice.xc3_xl xslice.xc3_xr xslice.xc3_tail xslice.xl3_n1 xslice.xl3_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d4 xslice.cp4 xslice.cn4 xslice.db4 xslice.xc4_xl xslice.xc4_xr xslice.xc4_tail xslice.xl4_n1 xslice.xl4_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d5 xslice.cp5 xslice.cn5 xslice.db5 xslice.xc5_xl xslice.xc5_xr xslice.xc5_tail xslice.xl5_n1 xslice.xl5_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
foreach net d6 xslice.cp6 xslice.cn6 xslice.db6 xslice.xc6_xl xslice.xc6_xr xslice.xc6_tail xslice.xl6_n1 xslice.xl6_n2
  let peak = max(peak, vecmax(v($net)))
  let low = min(low, vecmin(v($net)))
end
echo "node_peak_v = $&peak"
echo "node_low_v = $&low"
.endc

.end
