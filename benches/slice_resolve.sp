Figrix flash slice alone, resolve time 20 mV beyond each comparator's threshold

* SLICE
Xslice inp inn refp refn ckc d0 d1 d2 d3 d4 d5 d6 vdd 0 flash_slice

* SUPPLY AND LADDER REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp 0 1.4
Vrefn refn 0 1.0

* HELD INPUT
* The source resistance and capacitor stand for the track-and-hold switch and hold capacitor.
* Unlike the lane's hold capacitor the source stays connected, so the comparators' kickback is
* restored within about 80 ps.
Vinp inp_src 0 DC 1.2
Vinn inn_src 0 DC 1.2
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
set wr_singlescale
set wr_vecnames

* THRESHOLDS AND RESOLVE STEPS
* The overdrive is taken from each comparator's own threshold, found by a seven-step binary
* search over 160 mV around its ideal level to within 0.6 mV. A comparator's threshold can sit
* 20 mV off its ladder tap at a corner (the outer pair at ff), which a step around the tap would
* count as a slow decision. Inputs change 0.8 ns before each rising clock edge, in the reset
* phase. Right after its search each comparator gets three decisions, 20 mV below its threshold,
* 20 mV above and 20 mV below again, so the second sets the latch and the third clears it.
* Each measured decision is logged with a window around its clock edge, and resolve_post.py
* takes the times from the waveforms.
let window = 0.08
let period = 2n
let edge = 3n
let short_runs = 0
stop when time > 2.2n
tran 2p 160n
foreach j 0 1 2 3 4 5 6
  let ideal = ($j - 3) * 0.1
  let lo = ideal - window
  let hi = ideal + window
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
    let tnext = edge - 0.8n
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
    let tnext = edge - 0.8n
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
.endc

.end
