Figrix flash slice thresholds, binary search at the signal common mode

* SLICE
.include ../build/xschem/flash_slice.spice
Xslice inp inn refp refn ckc d0 d1 d2 d3 d4 d5 d6 vdd 0 flash_slice

* SUPPLY AND LADDER REFERENCES
Vdd vdd 0 {vdd}
Vrefp refp 0 1.4
Vrefn refn 0 1.0

* HELD INPUT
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

* SEARCH
* Each step sets the input in the reset phase, lets the slice decide on the next clock edge
* and reads the latch 0.9 ns after that edge. The transient is paused and resumed rather than
* restarted, so every decision starts from the state the previous one left, as in operation.
* Two clock cycles at zero input come first, because the first decision after the operating
* point is not a steady one.
let window = 0.064
let period = 2n
let edge = 5n
let worst = 0
let decisions = 0
let unresolved = 0
let short_runs = 0
stop when time > 4.5n
tran 10p 400n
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
    let tread = edge + 0.9n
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
    else
      let lo = mid
    end
    let decisions = decisions + 1

    let edge = edge + period
    let tnext = edge - 0.5n
    delete all
    stop when time > $&tnext
    resume
  end
  let found_mv = (lo + hi) / 2 * 1000
  let error_mv = abs(found_mv - ideal * 1000)
  echo "threshold_mv_d$j = $&found_mv"
  if error_mv > worst
    let worst = error_mv
  end
end

* RESULT
* A transient that stopped short leaves the search without decisions, so no figure is printed.
echo "decisions = $&decisions"
echo "unresolved_decisions = $&unresolved"
if short_runs > 0
  echo "threshold search failed: the transient stopped before $&short_runs reads"
else
  echo "worst_error_mv = $&worst"
end
.endc

.end
