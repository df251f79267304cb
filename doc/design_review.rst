Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan added cases C1 to C5. Each row gives the failing case, its severity, the fix taken into the plan, and the test or run that covers it. Where the covering part is not built yet, the row names the part, and the part stands in ``signoff/pending``. The logic bench is ``benches/logic.py`` (bench ``logic``), with its cases in ``benches/logic/logic_scenarios.py``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's peak-distortion eye was to be compared with 127 bits of PRBS7. PRBS7 holds runs of seven at most, so a 14 dB channel's tail never lines up and a perfect linear model still differs by 17 to 37 %.
     - Blocks ``eye_agreement``
     - The model's figure for the row is the superposition of its pulse response over the lane's own transmitted bits at the lane's sampling phase. Peak distortion is printed apart as ``pda_eye_height``.
     - ``tests/test_model_eye.py`` holds a known pulse and bit sequence with a hand-computed eye. The lane prints ``eye_height_error_pct`` at every corner, the model's superposed eye against the transistors' over the same bits at the same sampling instants.
   * - R2
     - If the operating point charges the 100 nF coupling capacitors to the first bit's level, the line sits about 0.5 V off zero for the whole run and about 30 of 127 bits fail.
     - Blocks ``prbs_errors``
     - The bench transmitter holds both legs at its common mode through the operating point and until the first preamble bit.
     - The lane bench prints ``coupling_cap_diff_mv`` at the first bit and exits non-zero above 5 mV. The transmitter's held common mode has a unit test.
   * - R3
     - Capture of slice 0 on ck[3] and retiming into ck[0] leaves 0.5 ns, which ``dfxtp_1`` at the slow corner cannot meet, and one cycle later fails hold at the fast corner.
     - Blocks the flow's slack rows
     - Each slice walks from ck[p] to ck[p-1] in 1.5 ns hops until it reaches ck[0].
     - The logic test of sample order after retiming. Slack at both corners comes with the flow (pending ``flow``).
   * - R4
     - Time-outs on every sequencer state drop a working link in ACTIVE, turn a long idle into a cold start and never retrain after a failed idle exit.
     - Blocks ``logic_failures``
     - Time-outs only on BIAS_SETTLE, CDR_LOCK, TRAIN and DECISION_DIRECTED. ACTIVE leaves on loss of lock, IDLE on the enable, and a failed idle exit falls back once to cold training.
     - Logic bench cases: ACTIVE held for 1,088 words, a 20 us idle, and a failed idle exit that falls back exactly once. In the ACTIVE case the bench sets BIAS_SETTLE's time-out to 512 words, because its default of 65,535 words (which covers the common-mode wait) would take about 1 ms of simulation, so ACTIVE is held past every time-out in effect but not past that default.
   * - R5
     - A far end that goes quiet before idle entry gives constant codes, and sign-sign LMS walks every tap away within about 60 updates.
     - Idle exit fails in use
     - A quiet-line detector freezes LMS and both loop paths, and idle entry freezes them before holding the codes.
     - Logic bench case: far end quiet for 1 us before idle entry. The taps freeze from the first quiet word and idle exit meets the training-time row.
   * - R6
     - The bootstrapped switch's gate reaches about Vin + VDD, so a two-device pull-down sees up to 2.1 V at ff, and 2.45 V when the CTLE is unbiased while the track-and-holds are clocked.
     - Reliability
     - Sampling and comparator clocks are forced low while the CTLE is unbiased, and any device that would exceed 1.95 V is a kit 5 V device.
     - The track-and-hold bench prints the worst voltage across any two terminals of every device at ff, biased and unbiased, and fails above 1.95 V for 1.8 V devices (``make benches``).
   * - R7
     - A binary interpolator code passes through far codes when many bits change at once, so runt pulses reach the sampling clocks.
     - Burst errors in use
     - Gray-coded quadrant and a thermometer weight mirrored in odd quadrants, so one step changes one line.
     - The code mapping's unit test (one line per step over all codes), and the interpolator bench that steps across every quadrant boundary with the clocks running and fails on a pulse shorter than 40 % of the period.
   * - R8
     - The phase loop sees a code change two to three words later and hunts over five to seven steps at one step per word.
     - Degrades ``timing_margin``
     - Gear shifting, with one step only after agreeing words in ACTIVE. The budget carries two steps of dither each side and 180 ns of re-lock.
     - The logic bench prints ``dither_pp_codes`` (2 codes on the committed tt case), and the model runs the same measurement on its own corner and carries it as jitter. The loop's delay measured 4 to 5 words, not 2 to 3, because of the deserialiser's latency, so ACTIVE steps only after five agreeing words.
   * - R9
     - A 13-transistor comparator and a capacitor per tap gave 162 devices against the limit of 150.
     - Breaks the device limit
     - 11-transistor StrongARM and one decoupling capacitor per symmetric tap pair: 145 devices.
     - The slice's device count is tested against 150 from its netlist.
   * - R10
     - Dropping one of N parallel termination segments keeps the return loss between 15 and 22 dB, so the planned fault catches nothing.
     - The fault requirement fails
     - The fault leaves one side of the termination unconnected from the centre tap.
     - The ``[[fault]]`` entry aimed at ``spec:return_loss``. With the open leg the worst return loss falls to about 0 dB at every corner, lower than the 6 dB estimated, because below about 90 MHz the decoupled centre tap is no AC ground and the open leg shows only capacitance.
   * - R11
     - At a CTLE DC gain of 1.0 most PRBS7 samples lie beyond the ADC's range and the phase detector goes flat.
     - Degrades margin
     - CTLE DC gain about 0.6.
     - The CTLE bench prints DC gain and peaking at every corner (``make benches``).
   * - R12
     - The logic estimate of 8,000 cells was low. The 32-wide FFE alone gives 11,000 to 13,000.
     - Budget only
     - About 12,000 cells and up to 20 minutes of flow.
     - Yosys maps the logic to about 15,400 sky130hd cells, above the estimate, most of them the FFE and the LMS. The flow bench will print its routed count (pending ``flow``).
   * - R13
     - A StrongARM with a signal pair and a reference pair sets its threshold by the ratio of the pairs' transconductance, so a CTLE output common mode away from the ladder centre moves the thresholds.
     - Blocks ``threshold_error`` in the lane
     - Common-mode feedback holds the CTLE output at the ladder centre within 30 mV at every corner.
     - The CTLE bench prints the output common mode against the ladder centre at every corner, and the threshold bench drives the slice at that common mode.
   * - R14
     - The track pulse of slice k needs ck[k-1] and ck[k], which come from different interpolators, while the plan formed pulses in the clock buffers.
     - Blocks the clocking
     - Each track-and-hold forms its own pulse from the two phases it receives.
     - The track-and-hold bench prints each track pulse's width and the gap between neighbours at every corner (``make benches``).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After training the far end sends payload, the PRBS7 checker counts about half of it as errors, and a loss-of-lock rule built on checker errors throws a working lane out of ACTIVE.
     - Drops the link in use
     - In ACTIVE, loss of lock is judged from data-independent measures (FFE error magnitude and a phase detector stuck at one sign). Checker errors count only in a PRBS test mode.
     - Logic bench case: random data in ACTIVE for 256 words, and the lane stays in ACTIVE.
   * - C2
     - The idle-exit time rests on a 150 ns bias-settling entry that no bench measures. A slow CTLE bias or common-mode loop would pass both training rows and miss the specification in silicon.
     - Hides a miss of ``idle_exit_training``
     - A front-end bench from idle at each corner, with en_afe and en_clk sequenced as the logic does, measures the time to valid slice codes. The model uses it and the BIAS_SETTLE count is set from it.
     - ``benches/wakeup.sp`` (``make wakeup``) first showed that the clocks must wait at least two words. The model now measures the wake-up at each corner in a short run with en_clk two words after en_afe (36.5 ns at tt and ss, 34.5 ns at ff on the schematic), and its idle-exit figure includes it. BIAS_SETTLE lasts five words by default.
   * - C3
     - A far end that powers up or re-enables its driver steps its common mode. Both coupling capacitors pass the step and the line recovers through the centre-tap divider in tens of microseconds, far beyond the training time.
     - Cold start times out in use
     - Cold start waits for a valid input common mode, the model's cold-start figure includes that time, and the integration guide requires the far end to hold its common mode through idle.
     - ``benches/cm_step.sp`` (``make wakeup``) shows the case at tt on the schematic: after a 0.9 V far-end step the pins peak at 2.0 V and need 581 us to come within 50 mV. The sequencer waits in BIAS_SETTLE for ``cm_valid``, the model's cold-start figure includes the 581 us, and the logic bench's cold start checks that CDR_LOCK starts only after it. The lane bench avoids the case by holding the transmitter's common mode, which R2 requires.
   * - C4
     - The timing margin was a total eye width, so a lock point near one edge of the eye passes while the early side has less than the jitter terms.
     - Hides a miss of ``timing_margin``
     - The margin is twice the smaller distance from the loop's lock phase to either bathtub edge, after jitter and the other terms.
     - ``tests/test_model_eye.py`` holds an off-centre eye that a total-width margin passes and this margin fails, and a known code-to-phase case. The model takes the lock phase from the codes that the real loop settles to in ACTIVE on the corner's model, not from h(-1) = h(+1), and the loop's lock offset register centres it.
   * - C5
     - A host override of the phase code jumps both Gray quadrant bits at once, inverting ck[0] in mid-cycle, and the logic clocked from it can be corrupted.
     - Corrupts the logic in use
     - An override is a target that the applied code approaches one step per word, when set and when released.
     - Logic bench case: an override from code 8 to 18 and its release, one step a word both times.

Second round: the landed lane
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The model's pulse response was taken with the track-and-hold clocks tied low and a 0 to 1 V step, while in the lane one track-and-hold always tracks onto about 210 fF. At ss the superposed eye was 51 % from the transistors'.
     - Fails ``eye_agreement``
     - The model takes half the difference of two PRBS7 runs that differ in one bit, at the lane's levels, with all four track-and-holds clocked from bench phases at the loop's lock phase. The clocked runs' difference from a smooth pulse at each sampling instant corrects that cursor (at ss the main cursor drops by 55 to 78 mV).
     - The lane's ``eye_height_error_pct``, the model's eye over the lane's own bits at its own sampling instants against the transistors': 1.4 % at tt, 3.3 % at ss and 0.9 % at ff in the clean-clone CI run, on the schematic. The lane takes the clocked pulse pair again at its own sampling phase when the loop settled away from the phase of the model's measurement, which took tt from 22.4 % to 1.5 % in an earlier run.
   * - D2
     - The threshold and resolve benches drove the slice through 300 ohm that stays connected, which restores the comparators' kickback.
     - Rows pass on a source the lane does not have
     - Both benches drive the slice through a clocked ``rx_track_hold``, input set in track and decided in hold, and so do the model's threshold runs.
     - ``thresholds`` and ``resolve`` behind the track-and-hold, with the shift recorded in the note Slice threshold and resolve benches. The threshold row, met on the old form at 35.5 mV, failed on the new one at 96.25 mV over 30 samples at ss. Compensation capacitors from the comparator clock onto the hold nodes and a ladder that cancels the remaining gain bring it to 38.75 mV (note Slice thresholds and device stress).
   * - D3
     - Each lane corner took 45 to 81 CPU-minutes at reltol=1e-4, so CI could not finish in its aim.
     - CI aim missed, met rows turn into time-outs
     - The pads use the kit's ESD diode models, whose plain junction variants carried a near-zero series resistance that tripled ngspice's Newton iterations. The lane decks run at reltol=1e-3 with a 12 ps largest step, the characterising sweeps moved to ``make characterise`` and ``make wakeup``, and the lane's preamble is 12 bits.
     - The characterising run ``lane_tolerance`` on the current design (edges within 0.69 ps, sampled values within 0.82 mV, the same decisions against reltol=1e-4), the goal on ``lane_cpu_s`` (510 CPU-s at tt, 501 at ss and 548 at ff in the clean-clone CI run, against 900) and the timed ``.ci/run`` in the README.
   * - D4
     - A slice's latch output is valid until the slice decides again, and a capture flop behind a deep clock tree captures it too late.
     - Slips at ss in silicon
     - The capture flops take their own clock port, ``ck_capture``, apart from the deserialiser's tree.
     - The lane prints each slice's earliest and latest latch change after its sampling edge (earliest 270 to 449 ps and latest 359 to 752 ps over the three corners in the clean-clone CI run, inside the 1.5 ns capture edge and the 2 ns to the next decision). The flow's input delays and slack come with the flow (pending ``flow``).
   * - D5
     - A held phase code drifts through idle at the far end's frequency offset, 0.5 UI after 2.5 us at 100 ppm.
     - ``idle_exit_training`` passes falsely
     - The model states 100 ppm, the code keeps turning through IDLE at the held integral rate, and CDR_LOCK is sized for a start anywhere within +-0.5 UI.
     - Logic bench case: the far end at 100 ppm through a 20 us idle exits within the training-time row with no fallback. A warm CDR_LOCK ends only on four locked words with a good eye, because half a UI from the lock the detector declared a false lock and the exit fell back at ss. Idle lengths from 4 to 26 us at 100 ppm exited within 1.2 us at every corner on the model.

Findings of the third review
----------------------------

The third review read the trained lane before the word pipeline.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The timing margin was formed with least-squares taps, while the logic's sign-sign LMS wanders in ACTIVE over many tap sets, and the taps that the lane's training ended with gave a much smaller margin.
     - Blocks ``timing_margin`` once formed on the logic's own taps
     - The model forms the bathtub from the tap sets that the logic held in ACTIVE in its dither run, each weighted by its words, as one averaged decision table. LMS has a gear of its own in ACTIVE (LMS_ACTIVE: a threshold of 16 and an update every fourth word), and the least-squares taps are gone from the model.
     - ``tests/test_model_eye.py`` holds a two-set history (3 words against 1) with the hand-computed BER of 1/4, and 3/4 with the weights swapped. Bench ``model`` prints ``taps_distinct_active`` and ``tap_ranges_active`` after the centring: in the CI run at 5ef4465 the logic held 3, 1 and 6 tap sets at tt, ss and ff over those words, with the main tap from 21 to 23, at 19 and from 26 to 27 and every other tap within one LSB. Before the gear, on bench ``model``'s front-end files at 21e08aa, it held 39, 19 and 26 sets, the main tap from 24 to 27 at tt and the first post-cursor from -4 to -1 at ss.
   * - E2
     - The bathtub used the nominal thresholds only, though each part has its own, and no shared LOCK_OFFSET centres every corner.
     - Blocks ``timing_margin`` for the part population at ss
     - Each of 30 drawn parts a corner adds one offset a comparator and slice at 12.6 mV rms (fixed seed) to the measured thresholds, ``timing_margin_ui`` is the worst part and ``timing_margin_nominal_ui`` the part without offsets. The lane and idle benches run the nominal part and form no bathtub. The logic centres its lock on the eye in ACTIVE (README, Lock centring).
     - Bench ``model`` at every corner: in the CI run at 5ef4465 the worst part kept 0.389, 0.214 and 0.296 UI at tt, ss and ff and the nominal part 0.470, 0.404 and 0.497 UI, with the lock offset settled at 12, 3 and 2. ``make measured-parts`` runs the model at ss over the threshold bench's 30 measured parts (Measured parts). The logic bench's lock-centring case starts ten units off the default and ends within three units of the default start's centre, with no error and no time-out. The ss row stands in ``signoff/pending`` (Design failures, Logic).
   * - E3
     - The routed word logic missed setup at ss_100C_1v60 by 9.94 ns, and the flow took about 50 minutes on 4 cores. Delaying ``quiet`` and the detector's sum apart would let one stale word with the error -LOCK_OFFSET reach the loop.
     - Blocks every flow row, flow outside CI
     - The word logic is cut into registered stages of one word, the decoders sit on a multicycle path into the word register, the detector and the quiet flag work on the ADC codes and are registered together, the hold register is built of the kit's enable flops in the flow, and global routing, antenna repair and pin access are set so that detailed routing needs one antenna round at most (README, Word pipeline and Logic flow).
     - The flow's rows in CI: +0.156 and +0.039 ns of setup and hold at slow, +0.604 and +0.044 ns at fast, no route violation, 29.4 minutes on 6 cores (bench ``flow`` in the CI run at 5ef4465). The logic bench prints ``loop_delay_words`` from single code steps under the override (4 words, the slow gear waits for 6), and its quiet-to-data case recomputes every detector error from the word register's codes and finds that the loop took none of the stale words (CI run at 5ef4465: 32 stale words, none taken, the loop updating again one word after the last of them).
   * - E4
     - The model's idle case held ACTIVE for 64 words, and the integral rate held through 20 us of IDLE at 100 ppm turned the code 129, 118 and 71 steps at tt, ss and ff against 128, so at ff the lock came back about two UI away.
     - Idle exit slips bits at ff, the 0.5 us stretch row missed at ss and ff
     - The rate held through IDLE is measured from the applied code in ACTIVE, from the mean code over 64-word blocks 128 to 1,024 words apart (``rtl/rx_rate_hold.sv``, README, Held rate), with the integral low-passed over ACTIVE before the first span. The model's idle exit holds ACTIVE for 5,312 words (the centring's 4,096 and a whole window), and a short ACTIVE of 512 words is run beside it.
     - Logic bench cases ``held rate long plus``, ``long minus``, ``short plus`` and ``short minus`` (20 us of IDLE at +100 and -100 ppm after 1,280 and 512 words of ACTIVE) print ``idle_exit_phase_error_steps`` and ``idle_exit_slip_bits`` and fail on a slip: -1.4, -0.2, -0.5 and -10.4 steps, no slip (CI run at cf6f1e9). Bench ``model`` prints the same for its long and short exits at every corner, and goals hold ``idle_exit_slip_bits`` at 0: -0.5, -0.8 and 1.7 steps after the long ACTIVE and 0.5, 2.1 and 4.7 steps after the short one at tt, ss and ff, no slip. The same short exit at -100 ppm gave -3.6, 4.5 and -14.4 steps, and at ff the lock came back one bit early (CI run at e8351f7). That goal stands in ``signoff/pending``: a span that ends while the lock centring still moves carries the centre's moves as rate (README, Held rate). ``tests/test_rtl_logic.py`` checks each span's rate against a step every 5 and every 10 words, either way.
   * - E5
     - A warm CDR_LOCK or DECISION_DIRECTED time-out (128 words each) fell back only at 2,176 ns after ``link_en``, so every fallback ended at 3.1 to 3.2 us.
     - The 2 us training-time row fails on any exit that falls back
     - The idle-exit path has time-outs of its own (TIMEOUT_WARM: 40 words of CDR_LOCK and 12 of DECISION_DIRECTED), so a fallback comes at most 58 words after ``link_en`` rises and leaves the cold path 67 words. After a fallback the lock centring keeps its centre, so the cold CDR_LOCK starts near the lock, and its gear takes back the fast gear's overshoot as on the warm path.
     - Bench ``model`` forces a fallback at every corner, with the far end quiet until the warm CDR_LOCK has timed out, and prints ``idle_exit_fallback_ns``, which a goal holds within 2 us: 1,584, 1,600 and 1,584 ns at tt, ss and ff, with the cold path after the fallback 53, 54 and 53 words (CI run at cf6f1e9). The logic bench's failed-exit case falls back exactly once and ends in ACTIVE without a time-out. ``tests/test_rtl_logic.py`` times out each warm state at limits either side of the cold ones.
   * - E6
     - The warm path's floor was 27 words at tt (432 ns), with 5 words of BIAS_SETTLE, and DECISION_DIRECTED counted its 8 good words again after CDR_LOCK's 4.
     - The 0.5 us stretch row (gates nothing)
     - BIAS_SETTLE takes 3 words on the idle-exit path (BIAS_LENGTH[15:8]), the warm CDR_LOCK's four locked words with a good eye count toward DECISION_DIRECTED's 8, the words of frozen slices ahead of the first sampled word are quiet, and the warm CDR_LOCK's fast gear takes back its overshoot at the first turn. The false-lock check stays: four locked words with a good eye end the warm CDR_LOCK, and two bad words in a row step the code on.
     - ``idle_exit_training_ns`` in bench ``model``, with the words each state took: 416, 400 and 416 ns at tt, ss and ff against the 0.5 us stretch row, which a goal now holds (2 words to the state register, BIAS_SETTLE 3, CDR_LOCK 16, 15 and 16, DECISION_DIRECTED 4; CI run at cf6f1e9). The logic bench's ``half UI exit`` moves the sampling clocks 16 steps while idle, onto the detector's unstable zero, and passes only if the first four words of ACTIVE are error-free (640 ns, no fallback). README, Sequencer, gives the words of each state.
   * - E7
     - The lane configuration's run took 46 minutes at four jobs, 137 job-minutes, with the idle bench last and alone for 19 minutes, and the flow would add 35 to 50 minutes.
     - CI's 30 minute aim missed, its 120 minute cut-off nears
     - ``signoff run`` gets a job for every core, because it starts the benches in the order of the specification's rows, where the flow and the idle bench come last. The flow gets three quarters of the cores. The lane and idle benches run only the training they use and form no bathtub.
     - ``.ci/run`` on a clean clone, timed by stage in the README (Tools and set-up): 46.2 minutes at 7870c0c, of which the lane configuration's rows took 35.1 with the flow from about 7 minutes in (27.8 minutes on 6 cores), against 62 minutes for the whole run at 9b42a87.

Findings of the fourth and fifth reviews
----------------------------------------

A reviewer ran the logic around the model for each of the 30 drawn parts with that part's own thresholds and noise seed, and read the plan for the self-trained margin. These rows are the ones that the self-trained margin covers. Rows F3 to F5 and G1 to G3 belong to the low-power idle and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each drawn part was judged at the nominal part's lock and taps from one training with noise seed 1. Trained as themselves, the worst part kept 0.029 UI at tt and 0.012 UI at ss, and sign-sign LMS on 3-bit codes ended at different tap sets ([0, 20, 0, -3] at ss, [0, 20, -4, 0] at tt) for different seeds and offsets.
     - Blocks ``timing_margin`` at every corner
     - Bench ``model`` trains every part as itself. The map of the LMS on the model's statistical eye showed several fixed points for sign-sign LMS, and the least-error equaliser of sign-error LMS losing margin at tt to the 3-bit quantiser (note LMS map and lock centring). The LMS now holds the main tap and adapts the others only on samples decided wrongly or within the main tap's weight of the threshold, with no dead zone, so every part keeps the cold start [0, 24, 0, 0], which the map names as the good fixed point at every corner. The loop's slow gear sums the detector over words, which cut the dither to 1 to 3 codes, and the lock centring runs in its own state CENTRE on a code magnitude limited to 2 (README, Adaptation, Phase loop and Lock centring).
     - ``timing_margin_ui`` in bench ``model`` is the worst of 30 self-trained parts, each judged at its own lock over its own tap history with its own dither, with ``timing_margin_nominal_ui``, ``parts_median_margin_ui``, ``parts_below_0p25_ui``, ``parts_left_active`` and the worst part's taps, lock and dither beside it. Runs and attempts: Results in the README, and Design failures, Logic. ``make seeds`` trains the nominal and the worst part with 20 seeds at each corner (note Training seeds).
   * - F2
     - Payload flowed in ACTIVE while the centring moved the lock up to 3.2 codes to each side, where the nominal part at tt kept 0.281 UI and a drawn part 0.123 UI.
     - ``timing_margin`` missed for tens of microseconds of ACTIVE
     - The centring runs before payload, in CENTRE after DECISION_DIRECTED on the cold path, and ends there. The idle-exit path and the training after a fallback keep the centre, and a restart of the centring takes the lane from ACTIVE to CENTRE with ``rx_valid`` low.
     - ``timing_margin_centring_ui`` in bench ``model``, the worst margin over the parts at the outermost locks that payload meets while the centring moves the lock, held at 0.25 UI by a goal. With the centring in CENTRE that is each part's settled lock. ``timing_margin_centre_state_ui`` prints the margin at the outermost sides in CENTRE, before payload, and gates nothing. The logic bench's cases check CENTRE ahead of ACTIVE, no CENTRE after an idle exit or a fallback, and the restart.
   * - G4
     - A planted fault aimed at the self-trained margin would train 90 parts again in the fault stage, and serial parts would pass bench ``model``'s limit under CI's load.
     - CI's 30 minute aim missed
     - The parts train on a fixed pool of four worker processes inside bench ``model``, each part's run ends 512 words after its centring ends, and the bench prints its own time. The planted CTLE fault is aimed at ``nominal_timing_margin`` of bench ``model_nominal``, which runs the block measurements and the nominal part alone.
     - ``.ci/run`` timed by stage on a clean clone (README, Tools and set-up). Bench ``model`` prints ``parts_wall_s`` and ``parts_cpu_s``.
   * - G5
     - The worst of 30 single trainings is a draw when a training can end at a bad fixed point, and the harness drew each run's noise from one generator in clocked words, so one more word before ACTIVE redrew every later sample.
     - ``timing_margin`` unstable between commits
     - Each sample's jitter and noise come from its sample number and the run's seed. Bench ``model`` counts the trainings at its corner (the 30 parts and the nominal part) whose taps ended away from the good fixed point that the LMS map names, and a goal holds ``trainings_off_fixed_point`` at 0.
     - ``trainings_off_fixed_point`` at every corner in bench ``model``. ``make seeds`` and its recorded run (note Training seeds). ``tests/test_model_frontend.py`` checks that a sample's noise does not depend on how the periods are grouped.
