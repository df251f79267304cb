Figrix flash slice thresholds behind a clocked track-and-hold, binary search at the CTLE output common mode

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

* SEARCH
* Each input is set in the hold phase, 0.5 ns before the track pulse opens, is tracked onto the
* hold capacitors, and is decided on the next rise of ck0 with the switches open, so the
* comparators' kickback stays on the held signal as in the lane. The latch is read 0.95 ns
* after that rise, before the comparators reset. The transient is paused and resumed rather
* than restarted, so every decision starts from the state that the previous one left.
* The first two cycles run at zero input, because the first decision after the operating point
* is not a steady one, and each threshold starts with one cycle at its ideal level, so that the
* 100 mV jump from the previous threshold is settled before the first counted decision.
* The window spans 160 mV either side of each ideal level, so seven decisions leave 2.5 mV.
let window = 0.16
let period = 2n
let edge = 5n
let worst = 0
let decisions = 0
let unresolved = 0
let short_runs = 0
let beyond = 0
stop when time > 4n
tran 20p 400n
foreach j 0 1 2 3 4 5 6
  let ideal = ($j - 3) * 0.1
  let lo = ideal - window
  let hi = ideal + window
  let highs = 0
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

    * A decision counts as unresolved when the comparator outputs are not yet apart or the
    * latch sits between the rails. The search still takes the latch's side.
    let q = v(d$j)[last] / v(vdd)[last]
    let apart = abs(v(xslice.cp$j)[last] - v(xslice.cn$j)[last]) / v(vdd)[last]
    if apart < 0.5 | (q > 0.2 & q < 0.8)
      let unresolved = unresolved + 1
    end
    if q > 0.5
      let hi = mid
      let highs = highs + 1
    else
      let lo = mid
    end
    let decisions = decisions + 1

    let edge = edge + period
    let tnext = edge - 1n
    delete all
    stop when time > $&tnext
    resume
  end
  let found_mv = (lo + hi) / 2 * 1000
  let error_mv = abs(found_mv - ideal * 1000)
  echo "threshold_mv_d$j = $&found_mv"
  if (highs = 0) | (highs = 7)
    let beyond = beyond + 1
  end
  if error_mv > worst
    let worst = error_mv
  end
end

* RESULT
* A transient that stopped short leaves the search without decisions, and a threshold in the
* outermost bin of its window may lie beyond it, so in either case no figure is printed.
echo "decisions = $&decisions"
echo "unresolved_decisions = $&unresolved"
if short_runs > 0
  echo "threshold search failed: the transient stopped before $&short_runs reads"
else
  if beyond > 0
    echo "threshold search failed: $&beyond thresholds lie at the edge of the search window"
  else
    echo "worst_error_mv = $&worst"
  end
end
.endc

.end
