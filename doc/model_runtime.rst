Run time of the model's block measurements
==========================================

The block measurements run seven ngspice decks at each corner, two at a time, and bench ``model`` prints each deck's CPU time and their sum, ``model_cpu_s``. The design review holds the sum to 180 s under CI's load, which stretches CPU time by 1.3 to 2 times, so we aim at about 90 s on a quiet machine. The decks were cut as follows:

- The interpolator phase deck starts every bench I and Q clock high, falling first at its own steady falling edge. Started low, the interpolator tails kicked vbn by about 20 mV when the clocks began, and its slow recovery held the edges that the deck reads up to 10 ps late. The first code's stretch now begins at 4.5 ns instead of 6.5 ns, so the deck simulates 24 ns instead of 26. It begins no earlier because at ss the clocks need until then to meet the 12 ps settling check.
- The phase deck finds its operating point by source stepping, which takes about 180 Newton iterations at ff where dynamic gmin stepping took 1,200. Both give the same node voltages within 1.2 mV at every corner.
- The threshold search covers 75 mV either side of each ideal threshold at the slice in five steps, where it covered 150 mV in six. Its last bracket stays 4.7 mV wide at the slice (15.6 mV at the bench source), and every measured threshold lies within 35 mV of its ideal value.
- The pulse decks stop 20 ps past the span they keep instead of one UI later.
- Each comparator's search is preceded by one settling period at its first level, which is not read (Design failures, Model). This adds 14 ns to the slice deck, after the figures below were taken.
- The pads use the kit's ESD diode models (Design failures, Measurements and lane bench), which took the pulse decks to about a third of the times below. That change also came after these figures.
- The pulse, slice and noise decks run with device bypass (``.options bypass=1``). The phase deck runs without it, because at ff bypass moved its edges by up to 1.7 ps.

CPU time per deck, with the decks of the runs below run side by side, the old and the new deck of each kind at the same time, while the machine's load average was 11 to 20:

.. list-table::
   :header-rows: 1

   * - Deck
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``pulse_static_one`` and ``_zero``
     - 15.8 s
     - 10.7 s
     - 17.6 s
     - 11.1 s
     - 21.2 s
     - 14.3 s
   * - ``pulse_clocked_one`` and ``_zero``
     - 33.9 s
     - 16.3 s
     - 43.4 s
     - 22.8 s
     - 56.0 s
     - 27.5 s
   * - ``phase``
     - 56.5 s
     - 53.3 s
     - 55.5 s
     - 49.1 s
     - 62.9 s
     - 62.0 s
   * - ``slice``
     - 41.3 s
     - 33.9 s
     - 44.9 s
     - 38.1 s
     - 49.4 s
     - 30.9 s
   * - ``noise``
     - 2.0 s
     - 1.7 s
     - 1.9 s
     - 2.3 s
     - 2.7 s
     - 2.5 s
   * - Sum
     - 149.4 s
     - 115.8 s
     - 163.3 s
     - 123.3 s
     - 192.0 s
     - 137.2 s


The ff phase pair is within the noise of so loaded a machine. Run again side by side with ngspice's own accounting, the phase deck took 57.1 s against 68.4 s at ff and 7,560 Newton iterations against 9,118. Against the 104 to 125 s measured earlier on a lighter machine, a cut of 22 to 29 % gives about 81 to 89 s.

The interpolator edges against reference runs that hold each code for 10 ns after a 9 ns start (ck0 at codes 0, 32 and 64, modulo 2 ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference
     - Before
     - After
   * - tt
     - 1694.7, 194.8, 694.8 ps
     - 1700.2, 197.1, 695.9 ps
     - 1694.4, 194.0, 694.0 ps
   * - ss
     - 1889.1, 389.3, 889.5 ps
     - 1890.9, 387.9, 887.8 ps
     - 1888.5, 387.7, 887.6 ps
   * - ff
     - 1508.6, 8.8, 508.6 ps
     - 1518.0, 13.3, 511.1 ps
     - 1508.2, 8.4, 508.7 ps


The worst edge error fell from 5.5, 1.7 and 9.4 ps to 0.8, 1.8 and 0.4 ps at tt, ss and ff. The reference runs put every skew within 0.13 ps of zero, so the 0.1 to 2.1 ps skews that the short deck reports, before and after, are the remains of the code steps.

These are the figures of bench ``model`` before and after, from the model on the schematic's block measurements (``signoff sim signoff/figrix.toml model --corner C``, run one after the other at each corner while the load average rose from 5 to 20):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - ``timing_margin_ui``
     - 0.340
     - 0.300
     - 0.431
     - 0.450
     - 0.407
     - 0.388
   * - ``pda_eye_height_mv``
     - 163.7
     - 165.0
     - 142.8
     - 141.4
     - 134.2
     - 131.5
   * - ``idle_exit_training_ns``
     - 672
     - 608
     - 576
     - 528
     - 528
     - 928
   * - ``cold_start_training_ns``
     - 582,064
     - 582,336
     - 581,936
     - 581,840
     - 582,112
     - 582,032
   * - ``dither_pp_codes``
     - 2
     - 3
     - 2
     - 2
     - 2
     - 3
   * - ``lock_phase_ps``
     - 2811
     - 2813
     - 2771
     - 2775
     - 2690
     - 2693
   * - ``pulse_main_mv``
     - 175.0
     - 175.0
     - 197.0
     - 197.0
     - 145.7
     - 145.9
   * - ``pulse_pre_mv``, ``pulse_post_mv``
     - 10.68, 15.30
     - 11.30, 15.31
     - 3.64, 18.97
     - 4.19, 18.59
     - -1.87, 25.39
     - -2.03, 24.96
   * - ``thresholds_mv``
     - -276.3, -187.7, -92.7, 0.3, 92.7, 187.6, 279.1
     - -276.3, -187.7, -92.7, 0.4, 92.6, 187.6, 279.0
     - -265.1, -189.2, -102.7, -3.4, 95.8, 185.6, 276.7
     - -265.1, -189.4, -102.7, -3.4, 95.8, 184.4, 271.9
     - -293.7, -196.7, -99.4, 1.5, 98.4, 199.7, 293.8
     - -293.8, -196.8, -99.5, 1.5, 98.5, 199.7, 294.2
   * - ``pedestal_mv``, ``kickback_mv``
     - -0.71, -15.83
     - -0.63, -17.96
     - -0.05, -12.51
     - 0.00, -13.63
     - -0.81, -23.35
     - -0.79, -23.85
   * - ``ctle_noise_mv``
     - 0.619
     - 0.619
     - 0.739
     - 0.742
     - 0.527
     - 0.527
   * - ``wakeup_ns``
     - 36.5
     - 36.5
     - 36.5
     - 36.5
     - 34.5
     - 34.5
   * - ``ck0_edges_ps``
     - 1700.2, 197.1, 695.9
     - 1694.4, 194.0, 694.0
     - 1890.9, 387.9, 887.8
     - 1888.5, 387.7, 887.6
     - 1518.0, 13.3, 511.1
     - 1508.2, 8.4, 508.7
   * - ``skew_ps`` (ck1 to ck3)
     - 0.53, 0.43, 0.83
     - 0.52, 0.60, 0.71
     - 1.73, 1.61, 1.03
     - 1.40, 1.92, 2.11
     - -0.22, -0.46, 0.41
     - 0.10, 0.05, 0.09
   * - ``ck0_duty_pct``
     - 50.99
     - 50.82
     - 50.72
     - 50.52
     - 50.97
     - 50.98
   * - ``model_cpu_s``
     - 145.7
     - 115.5
     - 141.6
     - 119.0
     - 175.4
     - 154.6


The block parameters moved as follows:

- Thresholds moved by at most 0.4 mV, except at ss. There comparator 5 moved from 185.6 to 184.4 mV, within half its new 2.3 mV bracket, and comparator 6 from 276.7 to 271.9 mV. The old bracket of comparator 6 was 272.1 to 281.2 mV and the new one is 270.2 to 273.6 mV, so the two overlap between 272.1 and 273.6 mV.
- The pedestal and kickback are medians over the search's samples, which now lie within 75 mV of each threshold, so they moved by up to 2.1 mV. Both are inside the measured thresholds and are not added in the bathtub.
- The pulse moved by at most 0.5 mV at its cursors, almost all of it from device bypass, and the peak-distortion eye by at most 2.0 %. Without bypass the shorter pulse runs moved the pulse by less than 0.06 mV. ``pulse_pre_mv`` and ``pulse_post_mv`` are read at the loop's lock, which moved by 2 to 4 ps.
- The interpolator edges moved by up to 9.8 ps where the old deck read them late (table above). At ss they moved by at most 2.4 ps.
- The wake-up time and the CTLE noise did not move.

The timing margin, the training times and the loop's dither move further, because the logic trains on the model in whole words and whole codes. With every other block parameter from the old ff run, a shift of the old interpolator curve by 1 ps moved the margin by up to 5 % and the idle-exit time from 528 to 576 ns. The new ff edges alone gave 608 ns, 0.338 UI and a dither of 4 codes, and the new ff pulse alone gave 688 ns. At tt the pulse of a run with bypass alone moved the idle-exit time from 672 to 544 ns. Every row that bench ``model`` judges keeps its verdict at every corner.
