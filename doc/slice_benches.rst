Slice threshold and resolve benches
===================================

The specification's ``threshold_error`` and ``comparator_resolve`` rows are measured on one flash slice driven through a real ``rx_track_hold``, wired as slice 0 of the lane. The input is set while the track-and-hold tracks, and the slice decides while it holds, so the charge that the seven comparators kick onto the hold capacitors stays there, as in the lane. The earlier benches drove the slice through 300 ohm and 200 fF that stayed connected, which restored the kickback within about 80 ps (design review, finding D2).

Drive
-----

``benches/thresholds.sp`` and ``benches/resolve.sp`` share one drive.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Net
     - Source
   * - ``ck3``, ``ck0``
     - Two of the lane's four 500 MHz phases, 100 ps edges through 50 ohm, ``ck3`` 500 ps ahead. The track pulse runs from the rise of ``ck3`` to the rise of ``ck0``.
   * - ``en_afe``, ``en_clk``
     - vdd through 1 kohm
   * - ``ctlep``, ``ctlen``
     - 1.2 V plus and minus half the differential input, through 270 ohm per side (the CTLE's output resistance), with 80 fF per side for the CTLE drains, its output wire and the three idle track-and-holds
   * - ``refp``, ``refn``
     - 1.4 V and 1.0 V
   * - ``ckc``
     - The track-and-hold's comparator clock, into the slice
   * - ``d0`` to ``d6``
     - 10 fF each, for a flip-flop input and its wire

The 80 fF follow from the CTLE's output pole with one track-and-hold tracking, near 1.6 GHz at tt, which puts about 370 fF on 270 ohm. About 290 fF of that sits behind the switch.

A new input is applied 1 ns before the deciding rise of ``ck0``, in hold, so the source has settled when the track pulse opens 0.5 ns later. The transient is paused and resumed between decisions, so every decision starts from the state that the previous one left.

Thresholds
----------

Each threshold is found by a binary search of seven decisions over 160 mV either side of its ideal level, which leaves a 2.5 mV bin. The latch is read 0.95 ns after the rise of ``ck0``, before the comparators reset. Two cycles at zero input follow the operating point, and one cycle at the ideal level precedes each search, to settle the jump from the previous threshold. The deck prints each threshold (``threshold_mv_d0`` to ``threshold_mv_d6``), the count of decisions whose comparator or latch had not resolved at the read, and ``worst_error_mv``. No ``worst_error_mv`` is printed when the transient stopped short of a read or when a threshold ends in the outermost bin of its window, because it may then lie beyond the window.

The largest time step is 20 ps. In a scratch run at tt it gave the same seven thresholds as 10 ps, at 80 % of the CPU time.

Resolve time
------------

``benches/resolve.sp`` first finds each comparator's threshold as above. Right after each search the comparator gets three decisions at 20 mV below, 20 mV above and 20 mV below its own threshold, so the second sets the latch and the third clears it. The steps follow the search directly because the track-and-hold settles a full-scale step only to about 2 %, which would eat much of the 20 mV after a jump across the full scale. The deck logs a window around each measured decision and writes the clock and latch waveforms.

``benches/resolve_post.py`` takes each resolve time from the rise of ``ckc`` through vdd/2 to the last crossing of the latch output through vdd/2 in the expected direction. The window must hold exactly one clock rise, and the latch must sit on the other side at the clock edge and on the expected side at the end of the window, so a decision that did not flip the latch fails the run. It prints the fourteen times and ``resolve_time_ps``, the worst, with the slice's device count. The largest time step is 10 ps. A scratch run at 20 ps moved the worst time by 3.6 ps at tt.

The slice alone
---------------

``benches/slice_resolve.sp`` is the resolve bench of the drawn slice's own configuration, with the slice and its ladder and no track-and-hold. It keeps the former drive: 300 ohm and 200 fF per side that stay connected, the comparator clock through 50 ohm with 40 ps edges, and inputs 20 mV either side of each ideal threshold. It reads only the slice's ports, so it runs on the extracted netlist as well.

Results
-------

All figures are from the schematic. The former form is the pair of decks as last committed before this change, run from a copy of the project. The new form is the decks as described here. Each run is ``signoff sim`` of the lane configuration (``thresholds`` or ``resolve``) at the corner named, with ``--samples 0`` except where 30 samples are given, and the slice-alone runs are ``signoff sim`` of the slice's configuration, bench ``resolve``. Both forms used the same slice, StrongARM and latch schematics. The track-and-hold was the working version of its pulse logic at the time of the runs, with the switches and hold capacitors as committed. Since these runs the track-and-hold has gained its kickback compensation and the slice an unequal ladder, which brought the threshold row to 38.75 mV over 30 samples at ss and the resolve times on the schematic slice to 347, 455 and 271 ps at tt, ss and ff (note Slice thresholds and device stress). The slice is now simulated as extracted from its layout, and the README's results give the resolve times of the extracted slice.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Figure
     - Corner
     - Former form
     - New form
     - Limit
   * - ``worst_error_mv``, 30 mismatch samples
     - ss
     - 35.5 mV
     - 96.25 mV
     - 43 mV
   * - ``worst_error_mv``, no mismatch
     - tt
     - 12.5 mV
     - 81.25 mV
     -
   * - ``worst_error_mv``, no mismatch
     - ff
     - 15.5 mV
     - 111.25 mV
     -
   * - ``resolve_time_ps``
     - tt
     - 366.0 ps
     - 364.9 ps
     - 600 ps
   * - ``resolve_time_ps``
     - ss
     - 449.4 ps
     - 494.0 ps
     - 600 ps
   * - ``resolve_time_ps``
     - ff
     - 317.8 ps
     - 288.6 ps
     - 600 ps

The slice alone gave 366.0 ps at tt, 449.4 ps at ss and 317.8 ps at ff, the same as the former resolve bench, whose drive it keeps.

The thresholds without mismatch, in mV:

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Form, corner
     - d0
     - d1
     - d2
     - d3
     - d4
     - d5
     - d6
   * - Ideal
     - -300
     - -200
     - -100
     - 0
     - 100
     - 200
     - 300
   * - Former, tt
     - -312.5
     - -192.5
     - -92.5
     - 0.5
     - 92.5
     - 192.5
     - 312.5
   * - New, tt
     - -381.25
     - -238.75
     - -118.75
     - 1.25
     - 118.75
     - 238.75
     - 381.25
   * - Former, ff
     - -315.5
     - -196.5
     - -96.5
     - 0.5
     - 96.5
     - 196.5
     - 315.5
   * - New, ff
     - -411.25
     - -258.75
     - -121.25
     - 1.25
     - 121.25
     - 258.75
     - 411.25
   * - New, ss
     - -361.25
     - -228.75
     - -108.75
     - 1.25
     - 108.75
     - 228.75
     - 361.25

The former thresholds at ss were only run with mismatch. Over its 30 samples the new form's ``worst_error_mv`` ranged from 48.75 to 96.25 mV, against 9.5 to 35.5 mV for the former form.

CPU time, one thread:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - tt
     - ss
     - ff
   * - Thresholds, former form, one sample
     - 23 s
     - 20 s
     - 21 s
   * - Thresholds, new form, one sample
     - 38 s
     - 37 s
     - 60 s
   * - Resolve, former form
     - 38 s
     - 39 s
     - 36 s
   * - Resolve, new form
     - 64 s
     - 59 s
     - 74 s
   * - Slice alone
     - 31 s
     - 35 s
     - 32 s

The ss figure for one new threshold sample is the 30-sample run's CPU time divided by 30. Other work shared the machine during these runs, so the times scatter by about 20 %.

What moved
----------

Behind the track-and-hold the thresholds grow with their distance from zero, by a factor of 1.19 to 1.27 at tt and up to 1.37 at ff, so the error is a gain error of the slice rather than an offset. In a scratch run of the threshold deck at tt with +100 mV held, the held common mode fell from 1.185 V when the switch opened to 1.046 V 100 ps after the comparator clock rose and 1.013 V at the read, and the held difference from 99.2 mV to 92.8 mV and 88.4 mV. The ladder stays at 1.2 V, so the signal pair works at a lower common mode than the reference pair, and a StrongARM's threshold scales with the ratio of the two pairs' transconductance (design review, finding R13). The former drive pulled the common mode back within about 80 ps and hid this.

The worst threshold is therefore more than 43 mV from ideal at every corner on the schematic, without mismatch too, and ``threshold_error`` fails at ss. The model's quantiser should take its thresholds from this form of the bench. ``comparator_resolve`` is still met at every corner with 20 mV beyond each comparator's own threshold. At ff it is faster than before, because the former bench put its steps 20 mV from the ideal levels, which left the outer comparators only 4.5 mV of overdrive on one side.
