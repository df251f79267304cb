LMS map and lock centring on the statistical eye
================================================

The FFE's pre-, post1 and post2 taps are adapted by sign-sign LMS on the marginal samples (``rx_lms``), with the main tap held at INITIAL_TAP (24), and the lock is centred on the mean code magnitude, limited to 2 a code (``rx_lock_centre``), in the CENTRE state before ACTIVE. Both settle on the eye that the model already forms, so we map them there. ``figrix/model/lmsmap.py`` takes a part's pulse, thresholds and noise at one lock phase and gives, for any tap set, the expected correlation that drives each tap. From it we follow the expected steps over a grid of tap sets to their end points, and we sweep the candidate centring measures against each part's bathtub. ``scripts/lms_map.py`` prints both for one model run folder.

The earlier LMS adapted all four taps towards a target on every sample. Its map led to the present rule and is kept below.

Model of the adaptation
-----------------------

Every sample's output is formed from four codes (next, this, previous, one before), and each tap correlates the error sign with one of those four codes. The mean correlation is therefore a sum over the joint code probabilities that ``eye.ones_probability`` already uses. We keep the joint codes above 1e-12, which is a few hundred for the nominal part.

The map knows three algorithms:

- marginal: the rule as built. A sample counts when its decision (y > 0) differs from the expected bit a, or when \|y\| is below the main tap. a is the reference in TRAIN and the decision otherwise. Each counted sample has the error sign -a, which is multiplied by the sign of the code (c >= 4). The main tap is held.
- sign-sign: the earlier rule. sign(e) times the sign of the code on every sample, with e = y - 80 a.
- sign-error: sign(e) times the level x = 2c - 7, divided by E\|x\| so that a full correlation reads 1. It is the subgradient of E\|e\| and is convex in the taps when the reference is known.

For the marginal rule a word's correlation for a tap is 2 agree - active over its counted samples among the 31. Each tap adds its words' correlations until the sum passes the limit and then steps once, so a tap moves at a rate set by its mean word sum and there is no dead zone. The limit is 10 in TRAIN and DECISION_DIRECTED (LMS_STEP) and 64 in ACTIVE (LMS_ACTIVE, 16 with divider 2). The map follows the mean sums: between steps every free tap's sum grows at its rate, the first to pass the limit steps its tap and starts again from zero, and the others keep theirs. Only the ratio of the rates decides the path, so the end points do not depend on the limit. A sum within 1e-12 a sample of zero is taken as zero, because the windows leave out rarer codes.

- The good fixed point is the end point reached from the cold start [0, 24, 0, 0] with the reference known.
- The logic's schedule is TRAIN while decisions are wrong and then its 32 clean words, 8 words of DECISION_DIRECTED and then ACTIVE's decision-directed steps until they settle, with each tap's sum carried from state to state. The taps rest in CENTRE.
- The map starts every tap set with pre -4 to 4, post1 -12 to 6 and post2 -8 to 6, main 24 (2,565 starts).

For the earlier rules, e = 0 counts positive, as in that logic. A tap stepped down when the word's correlation over 31 samples exceeded the threshold and up when it fell below minus it. The noise (1.6 to 1.7 mV rms) is small against the thresholds' 100 mV spacing, so each word's sum hardly changes from one pass of the PRBS7 to the next. The mean dynamics therefore step a tap towards the side that more of the 127 word positions pass beyond the dead zone, and all taps step together.

- Dead zone 0 is the mean dynamics without a threshold.
- Dead zone 16 is ACTIVE's threshold (LMS_ACTIVE).
- The good fixed point is the end point reached from that logic's cold start [0, 16, 0, 0] with the reference known and TRAIN's threshold of 10 (LMS_STEP).
- The schedule is 8 steps of TRAIN (32 words, a tap steps at most every fourth word), 2 of DECISION_DIRECTED, then ACTIVE's decision-directed steps with the dead zone of 16 until they settle.

An end point is a cycle of the expected steps. Most are pairs of tap sets one LSB apart, which is the dither of a sign algorithm about its zero. The earlier rules' map starts every tap set with pre 0, main 8 to 31, post1 -12 to 6 and post2 -8 to 6 (6,840 starts), and the pre-cursor tap moves freely. In every cycle whose basin holds more than 1 % of the starts it ends within -2 to +1 without the dead zone and within -1 to +1 with it, at every corner, so the pre-cursor tap can be held at 0 in that map.

``ended_away`` compares the word-weighted mean of a run's tap history with the nearest member of the good fixed point's cycle. A history is away when any tap differs by more than 1 LSB, because a sign rule dithers by one LSB about its settled taps.

Run
---

The figures below are model figures from the block measurements of bench ``model`` (``signoff sim signoff/figrix.toml model --corner C``), taken from each corner's run folder (``frontend.json`` and ``margin_inputs.json``). Those runs were made on the logic before the change of the LMS. The pulse, thresholds and noise are block measurements that the change does not move. The lock and the held taps are that logic's. The pulse is the front-end file's, which is the bench's ``measured["h"]`` on the same 1 ps grid rounded to 0.1 uV, so the bench and this map see the same pulse. ``scripts/lms_map.py --skip-centring`` took 216, 91 and 79 CPU-s at tt, ss and ff, most of it in the margins of the marginal rule's end points. No ngspice run and no logic simulation was made for this note.

Each map is formed at the run's own final lock, while the logic trains at the lock of the start offset and the centring moves the lock afterwards. Margins are those of the nominal part with the cycle's members in equal shares, through the bench's bathtub and jitter.

Where the marginal rule settles
-------------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Good fixed point and end of the logic's schedule (margin)
     - Basin of the cold start, training / decision-directed (starts of 2,565)
     - The 27 starts within 1 LSB of the cold start
   * - tt, lock 2758.2 ps
     - [0, 24, 0, 0] (0.544 UI)
     - 1 / 1
     - all fixed where they start, 0.544 UI
   * - ss, lock 2774.2 ps
     - [0, 24, 0, 0] (0.404 UI)
     - 9 / 4
     - 15 move, every end keeps 0.404 UI
   * - ff, lock 2723.2 ps
     - [0, 24, 0, 0] (0.508 UI)
     - 28 / 12
     - 22 move, every end keeps 0.508 UI

- With the main tap at 24 and the others at 0, \|y\| = 24 \|x\| >= 24, so no sample is within the main tap of zero. Where the code's sign gives every bit right, which holds at the three corners, no sample counts in any mode and the cold start is itself the fixed point.
- Decision-directed, no sample can count at [0, 24, 0, 0] whatever the noise, because a is then the decision. ACTIVE never moves the taps from there, and only a wrong decision in TRAIN can.
- At tt the cold start keeps the largest margin of the map. At ss and ff the best fixed points, such as [0, 24, -4, 0] at ss (0.412 UI) and [-2, 24, -6, -2] at ff (0.518 UI), keep 0.008 and 0.010 UI more than the cold start.
- Against the earlier rules, the cold start gains 0.20 UI at tt over their good fixed point (0.341 UI) and 0.21 UI at ss over the sign-sign schedule (0.195 UI), and equals them at ff (0.508 UI).

The maps end as follows. The margin columns are taken over the starts, each with the margin of its end point.

.. list-table::
   :header-rows: 1

   * - Corner, mode
     - End points (starts that are fixed where they start)
     - Margin at the end, median / worst
     - Starts below 0.25 UI / at 0 UI
     - Largest basins (starts, margin)
   * - tt, training
     - 1,210 (1,210)
     - 0.243 / 0.003 UI
     - 59.4 % / 0 %
     - [-1, 24, -6, -2]: 27, 0.339 UI. [-1, 24, -7, -1]: 23, 0.339 UI
   * - tt, decision-directed
     - 1,211 (1,210)
     - 0.243 / 0 UI
     - 59.5 % / one start
     - [-1, 24, -6, -2]: 25, 0.339 UI. [-1, 24, -7, -1]: 20, 0.339 UI
   * - ss, training
     - 288 (286)
     - 0.160 / 0 UI
     - 76.5 % / 16.4 %
     - [0, 24, -7, 1]: 146, 0.087 UI. [-2, 24, 0, 2]: 76, 0.404 UI
   * - ss, decision-directed
     - 411 (286)
     - 0.087 / 0 UI
     - 88.2 % / 36.6 %
     - [0, 24, -7, 1]: 134, 0.087 UI. [1 to 2, 24, 1, 6 to 7]: 100, 0 UI
   * - ff, training
     - 328 (328)
     - 0.508 / 0.201 UI
     - 24.2 % / 0 %
     - [-1, 24, -2, -1]: 233, 0.508 UI. [0, 24, -1, -1]: 109, 0.508 UI
   * - ff, decision-directed
     - 360 (328)
     - 0.389 / 0 UI
     - 40.6 % / 16.7 %
     - [-1, 24, -2, -1]: 143, 0.508 UI. [-1 to 0, 24, 5 to 6, 10 to 11]: 77, 0 UI

- Every tap set in which no sample counts is a fixed point, so the end points form a plateau and not a few cycles. A start on the plateau stays where it is, whatever its margin. At tt the plateau holds 1,210 of the 2,565 starts, with margins from 0.003 to 0.544 UI, and 473 of its points keep 0.25 UI or more. The rule therefore holds good taps but does not look for them, and the cold start is what puts it at a good point.
- A start off the plateau walks until the last counted samples vanish, at the plateau's edge. That edge often lies at a poor margin, such as [0, 24, -7, 1] at ss with 0.087 UI.
- Decision-directed, the decisions stand in for a, so a wrong decision with a large \|y\| is not counted. Cycles of 0 UI then take 624 starts at ss (121 cycles) and 350 at ff (29 cycles), and one start at tt. Their members lie 3 LSB or more from the cold start at ss and 6 LSB or more at ff, and none is reached from it.

The map that led to the change
------------------------------

The figures of this section are those of the earlier rules (sign-sign and sign-error with the target 80 and the main tap free) on the same files. They were formed again with the present script and did not change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Held in ACTIVE (margin)
     - Good fixed point, both algorithms
     - End of the logic's schedule, sign-sign
     - End of the logic's schedule, sign-error
   * - tt, lock 2758.2 ps
     - [0, 23 to 24, -2, -1 to 0] (0.544 UI)
     - [0, 20, -4, 0] / [0, 21, -5, 1] (0.341 UI), sign-error one LSB beside it
     - [0, 20 to 22, -4 to -5, 0] (0.342 UI)
     - [0, 20 to 21, -4 to -5, 0 to 1] (0.341 UI)
   * - ss, lock 2774.2 ps
     - [0, 19, -2, -1] (0.404 UI)
     - [-1, 17, -1, -1] / [0, 18, 0, 0] (0.404 UI)
     - [0, 20, 0, -3] (0.195 UI)
     - [-1 to 0, 16 to 17, -1 to 0, -1 to 0] (0.404 UI)
   * - ff, lock 2723.2 ps
     - [0, 26 to 27, 0, 0] (0.508 UI)
     - [0, 26, -1, -1] / [1, 27, 0, 0] (0.508 UI)
     - [0, 26 to 27, -1 to 0, -1 to 0] (0.508 UI)
     - [0 to 1, 27, -1 to 0, 0] (0.508 UI)

- At ss the logic's schedule under sign-sign ends at [0, 20, 0, -3], the taps of the failing runs (failure notes, Late lock at ss and Fast gear hunting on the warm path), and the map gives it 0.195 UI against 0.404 UI for the taps of the seed-1 run. Sign-error reaches the 0.404 UI region from the same start.
- At tt the cold start reaches [0, 20 to 22, -4 to -5, 0] under both algorithms, the taps of the failing runs, with 0.34 UI. The run's own taps [0, 23 to 24, -2, 0] keep 0.544 UI and lie 3 LSB away, in a cycle of their own under the dead zone. The good fixed point is therefore not the best one at tt, and a history away from it is not a fault in itself.
- At ff every map ends in one region with 0.508 UI.

The maps, decision-directed with the dead zone of 16 (the ACTIVE case), have these end points. The false-decision regions with the main tap below 17 and post1 at -7 or less take 4 to 9 % of the starts and are not reached from the cold start.

.. list-table::
   :header-rows: 1

   * - Corner, algorithm
     - Cycles
     - Largest basins (starts of 6,840, margin)
   * - tt, sign-sign
     - 205
     - [0, 20 to 22, -4 to -5, 0]: 3,674, 0.342 UI. [0, 21 to 22, -3, -1]: 661, 0.544 UI. [0, 23 to 24, -2 to -3, 0]: 543, 0.544 UI. [0, 25 to 26, 0 to -1, 0]: 334, 0.544 UI
   * - tt, sign-error
     - 191
     - [0, 20 to 21, -4 to -5, 0 to 1]: 3,002, 0.341 UI. [0, 19 to 20, -3 to -4, -1 to 0]: 1,624, 0.341 UI. [0, 19 to 20, -2 to -3, -1 to -2]: 1,222, 0.341 UI. [-1, 20, -3, -1]: 203, 0.543 UI
   * - ss, sign-sign
     - 351
     - [0, 20, 0, -3]: 2,230, 0.195 UI. [0, 20, -3, 0]: 751, 0.412 UI. [0, 20, -2, -2]: 749, 0.209 UI. [0, 21, -1, -3]: 485, 0.336 UI
   * - ss, sign-error
     - 288
     - [-1 to 0, 16 to 17, -1 to 0, -1 to 0]: 1,979, 0.404 UI. [0, 19, -3, -1]: 1,074, 0.209 UI. [0, 18, -2, -1]: 845, 0.412 UI. [0, 18, -1, -2]: 534, 0.336 UI
   * - ff, sign-sign
     - 237
     - [0 to 1, 26 to 27, -1 to 0, -1 to 0]: 6,257, 0.508 UI
   * - ff, sign-error
     - 222
     - [0 to 3, 26 to 27, -3 to 0, 0]: 6,248, 0.508 UI

Without the dead zone the same maps end in 40, 60 and 11 cycles with the reference known (tt, ss, ff, sign-sign) and in 35, 21 and 12 with sign-error. Every start then reaches one region, a cloud of pairs about the E|e| optimum, and the false-decision regions take 2 to 6 % of the starts when the decisions stand in for the reference. At ss that cloud still holds pairs with 0.176 UI beside pairs with 0.404 UI for sign-sign, while the four largest sign-error basins there keep 0.404 UI. The dead zone lets both algorithms stop on a plateau, because a tap stays wherever no word position passes 16, or as many pass it either way. The end point then depends on the path from the cold start, and at ss the sign-sign path stops at [0, 20, 0, -3].

.. figure:: plots/lms_map_ss.png

   Expected steps of main and post1 at ss with pre and post2 at 0, sign-sign and decision-directed with the dead zone of 16, from the model files of bench ``model`` at ss (``signoff sim signoff/figrix.toml model --corner ss``), drawn by ``scripts/lms_map.py --png``. Dots without an arrow take no step. The star is the mean of the taps held in ACTIVE, whose post2 is -1.

Centring criteria
-----------------

The table of this section was formed with the runs' tap histories, which the earlier LMS set, and was not formed again with the taps of the marginal rule. For the nominal part and the 30 drawn parts (``eye.part_thresholds``, seed 1), each with the run's tap history, we sweep every measure over +-0.5 UI about the run's lock in 2 ps steps. The bathtub centre is the midpoint of the part's 1e-12 edges with noise and jitter. Each criterion gives a phase, its distance from the part's bathtub centre, and the margin the part keeps with its lock at that phase. The table gives the median and the worst over the 31 parts.

.. list-table::
   :header-rows: 1

   * - Criterion
     - tt: distance median / worst (ps), margin median / worst (UI)
     - ss
     - ff
   * - Bathtub centre
     - 0 / 0, 0.517 / 0.455
     - 0 / 0, 0.324 / 0.261
     - 0 / 0, 0.502 / 0.417
   * - Run's lock (reference)
     - 3.3 / 5.2, 0.507 / 0.448
     - 6.3 / 20.0, 0.302 / 0.214
     - 19.8 / -27.4, 0.415 / 0.307
   * - Largest mean code magnitude (as built)
     - 11.1 / 20.8, 0.473 / 0.396
     - 10.0 / 32.2, 0.281 / 0.151
     - 5.0 / 42.2, 0.470 / 0.343
   * - Smallest P(\|y\| < target/2)
     - 14.3 / 34.8, 0.443 / 0.340
     - 20.6 / 48.0, 0.231 / 0.112
     - 27.1 / 45.4, 0.387 / 0.286
   * - Smallest P(\|y\| < target)
     - 19.8 / -53.8, 0.428 / 0.240
     - 15.3 / -32.2, 0.260 / 0.173
     - 5.0 / 40.2, 0.467 / 0.351
   * - P(\|y\| < target/2) at 1e-1, midpoint
     - 11.3 / 15.7, 0.473 / 0.432
     - 18.0 / 34.1, 0.255 / 0.158
     - 18.5 / 27.2, 0.427 / 0.376
   * - P(\|y\| < target/2) at 1e-2, midpoint
     - 16.0 / 32.7, 0.454 / 0.348
     - 22.2 / 48.0, 0.232 / 0.112
     - 27.1 / 45.4, 0.387 / 0.286
   * - P(\|y\| < target/2) at 1e-3, midpoint
     - 16.6 / 34.8, 0.446 / 0.340
     - 20.6 / 48.0, 0.231 / 0.112
     - 27.1 / 45.4, 0.387 / 0.286
   * - Code magnitude at 90 % of its peak, midpoint
     - 3.4 / -11.5, 0.501 / 0.411
     - 16.1 / 29.3, 0.267 / 0.170
     - 11.7 / 18.4, 0.462 / 0.388
   * - BER of 1e-6, midpoint
     - 0.2 / -0.4, 0.516 / 0.454
     - 0.5 / 11.0, 0.315 / 0.243
     - 0.5 / -0.7, 0.500 / 0.414

A positive distance lies after the bathtub centre. The run's lock row is the margin the bench reported for the drawn parts (0.448, 0.214 and 0.307 UI), which checks the sweep against ``bench.bathtub_margin``.

- No measure that the logic can form keeps the worst part at 0.25 UI at ss. The largest code magnitude, as built, leaves the worst part 0.151 UI there, against 0.261 UI at each part's own centre.
- The small-output counts sit 14 to 27 ps late in the median and are worse than the code magnitude at ss and ff. Their eye-scan midpoints at 1e-2 and 1e-3 gain nothing over the minimum at ss and ff. P(\|y\| < target) stays above 0.1 at every phase for every part (above 0.5 for the nominal part), so its scan at 1e-1 is its minimum and is not listed.
- The midpoint of the code magnitude at 90 % of its peak is the best of the logic's measures at tt and ff (worst 0.411 and 0.388 UI) and beats the peak at ss by 0.02 UI only.
- The midpoint of the 1e-6 contours of the BER follows the bathtub centre within 11 ps at every corner and keeps 0.243 UI for the worst part at ss. It needs an error count over about 1e7 bits a side, so it shows where a slow BER scan would centre and is not a proposal for the word logic.

With the taps at [0, 24, 0, 0], as the marginal rule keeps them, the parts' bathtub centres lie within 8 ps of each other at each corner (1 to 9 ps from the run's lock at ss, -5 to 2 at tt and 17 to 27 at ff). The centring balances the code magnitude at the two sides of a centre, so we formed, for the nominal part and the 30 parts, the phase at which the magnitude at plus and minus s is equal, against each part's bathtub centre. With the full magnitude (codes 0 and 7 counting 3) the balance at s = 16 ps lay up to 35, 19 and 32 ps from the bathtub centre at ss, tt and ff. With the magnitude limited to 2, so that the outermost comparators' offsets drop out, it lay up to 17, 19 and 32 ps away, and the median distance was 5 to 9 ps at every corner. The figures come from ``lmsmap.sample_codes`` on the front-end files of bench ``model`` at abf8f71; the short script that formed them was not kept. ``rx_lock_centre`` uses the limited magnitude.

Figures in bench model
----------------------

Bench ``model`` forms these figures from its trained parts with the functions of this note. They were not run for this note.

.. list-table::
   :header-rows: 1

   * - Figure
     - Formed as
   * - ``trainings_off_fixed_point``
     - Trainings of the nominal part and the 30 drawn parts whose tap history ends away (``ended_away``) from the marginal rule's good fixed point. The fixed point is formed once a corner, on the nominal part at its lock. A training that left ACTIVE or never reached it counts as away.
   * - ``timing_margin_centring_ui``
     - Worst margin, over the parts and the nominal part, at the earliest and the latest lock that payload meets while the centring moves it (sides among the words of ACTIVE before ``centred``), with the taps held there. Where the centring ended before ACTIVE, the part's own margin at its settled lock stands in, and the log says so.
   * - ``timing_margin_centre_state_ui``
     - The same worst margin at the earliest and the latest side among the words of CENTRE before ``centred``, with the taps held then. It is printed and has no limit.

A part that is counted out has 0 UI in both centring figures.

Limits
------

- Each word's sum is taken at its expected value. The noise's spread about it is left out. For the earlier rules it makes a tap near the dead zone step now and then, so a plateau there can still creep over thousands of words. For the marginal rule it adds counted samples near the threshold, which can move a tap on the edge of the plateau.
- The marginal walk steps a tap however small its mean sum. A tap whose counted samples are rare would take far longer in the logic than a training lasts, so an end point off the plateau can lie beyond what a training reaches. The four words in which the logic holds a step and lets the new tap settle are left out.
- The maps use the final lock and the nominal part. The drawn parts' own maps and the lock's move during training were not formed.
- The centring table takes the run's tap history for every part and every phase. LMS would adapt the taps again as the lock moves.
- The slice skew and the sampling phase of each slice are taken as equal, as in ``eye.error_probability``.
