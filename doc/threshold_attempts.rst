Slice thresholds and device stress
==================================

The flash slice decides on a signal that floats on the track-and-hold's hold capacitors. When the comparator clock rises, the tails turn on and the seven signal-pair devices form their channels, which draws charge from each hold node. We return the common-mode part of that charge from the comparator clock in the track-and-hold, and take out the remaining gain error in the ladder taps. The device stress of the slice at ff is still above the design review's bound, that of the track-and-hold is now within it, and the attempts are listed below.

Every figure is from the schematic, from ``signoff sim`` of the lane configuration with the bench and corner named, without mismatch unless 30 samples are given. "Before" is the design as it stood at the start of this work, run the same way, except where noted.

Threshold error
---------------

Before this work the held common mode fell by 105 to 155 mV over corners within 100 ps of the comparator clock edge, while the reference pairs stayed at the ladder centre. The signal pair then ran at less overdrive than the reference pair, so every threshold was scaled up by the ratio of the two pairs' transconductance (design review, finding R13), from 1.16 at the inner thresholds at tt to 1.34 at the outer ones at ff.

Two changes bring the row within the specification's limit:

- ``C12`` and ``C13`` in the track-and-hold, about 25 fF each, couple the rising comparator clock onto the hold nodes. At the same edge they return about the charge that the seven signal gates take, so the kick on the held common mode falls from 105 to 155 mV to between 29 mV down and 17 mV up over corners. The differential part of the kick (18 to 20 mV on the full-scale input of the track_hold bench) is not cancelled, and it leaves the inner thresholds at a gain of 0.92 to 0.94.
- The ladder segments are no longer equal. From each end towards the centre they drop 50, 44, 52 and 54 mV, so the comparators compare against 300, 212 and 108 mV instead of 300, 200 and 100 mV. The inner references cancel the gain above. The segments differ only in length, so the device count stays at 145.

.. list-table:: Thresholds without mismatch, ideal -300 to +300 mV
   :header-rows: 1
   :widths: 28 10 62

   * - Design
     - Corner
     - Thresholds d0 to d6 (mV)
   * - Before
     - tt
     - -371, -236, -116, +1, +116, +236, +371
   * - T1
     - tt
     - -299, -189, -91, +1, +91, +189, +299
   * - T2 (kept)
     - tt
     - -299, -199, -99, +1, +101, +201, +299
   * - T2 (kept)
     - ss
     - -291, -199, -99, +1, +101, +199, +291
   * - T2 (kept)
     - ff
     - -316, -209, -101, +1, +101, +209, +316
   * - T2 with H11 (kept)
     - tt
     - -296, -199, -99, +1, +99, +199, +296
   * - T2 with H11 (kept)
     - ss
     - -289, -196, -99, +1, +99, +196, +289
   * - T2 with H11 (kept)
     - ff
     - -309, -209, -101, +1, +101, +209, +309

.. list-table:: ``worst_error_mv`` of bench ``thresholds`` (limit 43 mV at ss with 30 samples)
   :header-rows: 1
   :widths: 40 10 10 10 30

   * - Design
     - tt
     - ss
     - ff
     - ss, 30 samples
   * - Before
     - 71.25
     - 38.75
     - 101.25
     - 96.25 (see below)
   * - T1: ``C12``, ``C13`` (W = L = 3.3 um)
     - 11.25
     - 16.25
     - 16.25
     - 38.75
   * - T2: T1 and the ladder above (kept)
     - 1.25
     - 8.75
     - 16.25
     - 38.75
   * - T3: T2 with the outer references at 305 mV (47.5 mV end segments, 46.5 mV next)
     - 1.25
     - 3.75
     - 18.75
     - 38.75
   * - T2 with the track-and-hold of H11 (kept)
     - 3.75
     - 11.25
     - 8.75
     - 38.75

The 30-sample figure before is the one in Slice threshold and resolve benches (Results), taken with an earlier version of the track-and-hold's pulse logic. It was not rerun. The 30 samples of T2 range from 11.25 to 38.75 mV, and the worst is an outer threshold at -261.25 mV, where one sample's offset adds to the nominal -8.75 mV. T3 moved the outer references out by 5 mV to centre them. Another sample then gave 38.75 mV at the same threshold, and ff moved to 18.75 mV, so T3 was dropped.

With the track-and-hold change H11 (Track-and-hold device stress) the outer thresholds move inwards by one search step (2.5 mV) at tt and ss and by 7.5 mV at ff. Its 30 samples at ss range from 8.75 to 38.75 mV, and two of them leave one of their 49 decisions unresolved. The design before H11, rerun the same way, gave 11.25 to 38.75 mV, and four of its samples left one or two decisions unresolved.

The compensation capacitors take a fixed fraction of the clock swing, while the channel charge follows the threshold voltage, so the kick now lifts the held common mode by 17 mV at ss and lowers it by 29 mV at ff. That is most of what remains between the corners at the outer thresholds. A compensation device that tracks the process, for example a small PMOS whose channel collapses on the clock edge, could narrow it further but was not tried.

The capacitors also load the held nodes during track through the comparator clock driver. The track_hold bench gives the cost, and the third figure in each cell is the design with the track-and-hold change H11:

.. list-table:: Bench ``track_hold``, before and after
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``kickback_mv``
     - 22.7 / 20.5 / 20.9
     - 20.6 / 18.1 / 18.0
     - 25.6 / 19.2 / 19.1
   * - ``kickback_cm_mv``
     - -123.1 / 7.6 / 7.5
     - -104.5 / 16.7 / 16.1
     - -155.1 / -29.3 / -28.7
   * - ``settle_error_pct``
     - 0.29 / 0.37 / 0.36
     - 1.14 / 1.38 / 1.11
     - 0.21 / 0.35 / 0.37
   * - ``track_bw_ghz``
     - 5.69 / 5.23 / 5.25
     - 3.32 / 3.13 / 3.16
     - 9.12 / 8.48 / 8.43
   * - ``gap_ps``
     - 102.1 / 102.1 / 102.0
     - 127.5 / 127.5 / 127.3
     - 77.8 / 77.9 / 78.3

The comparators now resolve faster, because the signal pair no longer loses overdrive at the decision. ``resolve_time_ps`` of bench ``resolve`` went from 361.9, 477.2 and 287.0 ps to 347.2, 455.4 and 270.7 ps at tt, ss and ff (limit 600 ps). With H11 it is 345.0, 455.9 and 271.4 ps.

Slice device stress
-------------------

Four mechanisms put 1.8 V devices of the slice above the 1.95 V bound at ff (design review, finding R6). The first two were known before S5. The other two were found in the runs of S5 to S11. They sit just below the first two, so they decide the figure once those are removed:

- In the NAND latch, the set device ``MN1a`` (``MN2a``) turns off when its comparator output falls. Part of its channel charge goes into the stacked node ``n1`` (``n2``), which floats while ``MN1b`` is off, and pulls it about 0.21 V below vss. ``MN1b`` then holds 2.10 V from drain to source for the whole evaluation.
- When the comparator clock rises, the reset devices ``M10`` and ``M11`` are still on, and the displacement current of their own gate charge flows through their channel resistance. This lifts both comparator outputs 0.11 to 0.13 V above vdd (2.00 to 2.02 V at ff). Gate capacitance and channel resistance scale inversely with width, so resizing the reset devices hardly changes it. A slower clock edge does, and a shorter channel would, but the channel is at its minimum already.
- In the reset phase the losing output and its x node rise together through ``M6`` (``M7``), whose gate is the winning output. The gate-to-channel capacitance of that device lifts the winning output by about 0.07 V through its own reset device, to 1.96 V at ff.
- When the latch output ``q`` rises slowly after a set, ``qb`` is still held only by ``MP2b``, which is turning off, and the Miller charge from ``q`` lifts it to 2.02 V before it falls.

Any device that holds a node at a rail while its own gate moves on a fast edge kicks that node by roughly its gate current times its channel resistance, which is 0.05 to 0.1 V at ff whatever its width. The same effect appeared in every inverter that was tried for a complementary comparator clock inside the slice.

The limit is still missed. The kept design gives 2.109 V at ff (1.991 V at tt, 1.873 V at ss, against 2.104, 1.988 and 1.872 V before), with ``MN1b`` over the stacked node as the worst device. The attempts, each at ff on bench ``track_hold`` with the threshold changes in place:

.. list-table::
   :header-rows: 1
   :widths: 32 14 54

   * - Change
     - Worst slice device
     - Result
   * - L1: ratioed latch of six devices (set and reset PMOS of 2 um over cross-coupled inverters with 0.42 um NMOS)
     - 2.022 V
     - No stacked node, and the thresholds at ss stayed at 8.75 mV, but the output overshoot remains. Dropped, because the resolve bench reads the latch nets ``n1`` and ``n2``, which this latch does not have, and stops with an error.
   * - S1: ``MN1b`` and ``MN2b`` as 5 V devices (W = 2 um, L = 0.5 um)
     - 2.014 V
     - The 5 V device bears the stacked node, which leaves the output overshoot. The latch output now falls through the thick-oxide device, and ``resolve_time_ps`` at ss rose to 627.1 ps. Dropped.
   * - S2: S1 with the comparator clock pull-up ``M28`` of the track-and-hold cut from 24 to 8 um
     - 1.972 V
     - The slower clock edge brings the output overshoot down to about 1.96 V. Resolve was not run, because S1 already missed it at ss and the slower edge only adds delay. Dropped.
   * - S3: thin-oxide latch with ``MN1b`` at 3 um in two fingers (more junction on ``n1``), ``MN1a`` at 0.42 um, and ``M28`` at 8 um
     - 2.103 V
     - ``n1`` stays above -0.09 V, but the wider cross-coupled device couples the latch outputs 0.2 V above vdd, and ``resolve_time_ps`` at ss rose to 621.5 ps. Dropped.
   * - S4: ``MN1b`` and ``MN2b`` as 5 V devices of 4 um in two fingers, ``M28`` at 5 um
     - 2.312 V
     - The resolve bench at ss failed: the latch output of d0 did not rise after its clock edge. Dropped.
   * - S5: clock neutralisation. ``ckc`` inverted in the slice (6 um low-threshold NMOS in two fingers, 0.42 um PMOS) and a 0.5 um PMOS dummy from the inverted clock on each comparator output
     - 2.104 V
     - The outputs reach 1.95 V at the rising edge and 1.97 V in reset, against 2.01 V. The inverted clock starts to fall only once ``ckc`` passes the NMOS threshold, after a third of the overshoot has built up, and an ideal inverted clock (a controlled source) still left 1.94 V. The latch is unchanged. Dropped.
   * - S6: S5 with a 0.5 um PMOS equaliser between the outputs, gated by ``ckc``, and 1 um low-threshold NMOS neutralisers (gate on the output, source and drain on the inverted clock)
     - 2.100 V
     - The equaliser removes the reset-phase rise (1.89 V), but its own gate charge adds to the rising-edge overshoot, 1.96 V. The inverted clock node itself rises to 1.96 V at the rising edge. Dropped.
   * - S7: ``M10``, ``M11`` and a 0.42 um PMOS equaliser on a reset clock that rises late (``res_high_po`` 0.35 by 3.5 um from ``ckc``, with a 3 um low-threshold NMOS diode for a prompt fall), and a push-pull latch of 12 devices (input inverters, drivers, keeper pair)
     - 1.939 V
     - The reset devices turn off after the outputs have started to fall, so no output passes 1.94 V. The evaluation then runs with the reset devices on, which moves the worst threshold error to 13.75 mV at ss (outer thresholds at -286.25 and +286.25 mV) and 18.75 mV at ff, against 8.75 and 16.25 mV. ``resolve_time_ps`` at ss 391.8 ps. 182 devices. Dropped.
   * - S8: reset clock through ``res_high_po`` 0.35 by 0.3 um (about 25 ps), 0.42 um PMOS equaliser on it, 1 um low-threshold NMOS neutralisers from an inverted clock (0.5 um PMOS, 4 um low-threshold NMOS in two fingers), and the push-pull latch of S7
     - 1.936 V
     - Meets the bound on the whole ``track_hold`` deck, biased and unbiased. The worst device is the 0.5 um PMOS of the inverter, gate to source, when ``ckc`` dips 46 mV below vss. ``resolve_time_ps`` 312.3, 411.8 and 242.0 ps at tt, ss and ff, thresholds 1.25, 8.75 and 18.75 mV, ``kickback_mv`` 18.4 mV against 19.2 mV, ``gap_ps`` and ``settle_error_pct`` unchanged. Dropped, because the slice grows to 197 devices against the specification's limit of 150.
   * - S9: within 150 devices. One 2 um NMOS equaliser per comparator, gated by the inverted clock, whose overlap capacitance neutralises the rising edge and whose channel equalises the outputs in reset, with a ratioed latch of six to eight devices (L1, L1 with PMOS pull-downs from the opposite input, or L1 with an output inverter)
     - 1.94 to 1.96 V
     - The comparator outputs stay below 1.93 V. A ratioed latch needs input PMOS of 1.5 to 2 um, whose drain moves during slow decisions and feeds back into the comparator, so the thresholds depend on the previous decision. The threshold of d0 moved to -301.25 mV at ss, and the resolve bench failed at ff and at ss because a latch did not end in the state of its decision. Where it ran, ``resolve_time_ps`` at ss was 520 to 570 ps. 135 to 150 devices. Dropped.
   * - S10: within 150 devices. One tail switch shared by the seven comparators (28 um in eight fingers, which frees six devices), the NMOS equaliser of S9 and the NAND latch
     - 2.102 V
     - 149 devices. The comparator outputs stay below 1.97 V, but the stacked node still falls 0.21 V below vss. With the stack reordered (set device next to the output) the node fell 0.24 V below vss (2.13 V, run with the comparator of S9), and with 5 V stacked devices ``resolve_time_ps`` at ss was 722.5 ps. Dropped.
   * - S11: within 150 devices. No reset devices, a 1 to 8 um PMOS equaliser gated by ``ckc`` with ``M8`` and ``M9`` lifting the outputs, the shared tail of S10, and a latch with inverted inputs and NMOS drivers (10 devices)
     - 1.96 V
     - The outputs never pass vdd, but they rest at vdd minus a PMOS threshold and the equaliser fights ``M8`` and ``M9`` in reset. The thresholds at ss moved by up to 160 mV and the resolve bench failed. 146 devices. Dropped.

L1 and S1 to S4 are from ``signoff sim signoff/figrix.toml track_hold --corner ff`` on the schematic. S5 to S11 are scratch runs from the schematic netlists: the ff deck that that command writes, with the slice, ``strongarm`` and ``sr_latch`` subcircuits replaced by the variant, and the figure computed the same way as ``track_hold_post.py`` over the first 12 ns of the biased run. S8 was also run on the whole deck, biased and unbiased, and went through ``track_hold_post.py`` itself, which gave 1.936 V. The same replacement on the base design reproduces 2.109 V and every other figure of the bench. The resolve times and thresholds of S7 to S11 come from the deck of ``signoff sim signoff/figrix.toml resolve`` at the corner named, treated the same way, and ``resolve_post.py``. The 30-sample threshold run, the slice alone and the lane were not run for any of them.

Earlier tries in the same direction, not rerun here (0.42 um set devices, 0.42 um reset devices, 2 fF more output wire, half the comparator clock driver) gave 2.04, 1.985, 1.975 and 1.968 V.

The device limit decides the outcome. The ladder takes 12 of the 150 devices, which leaves 19 for each comparator with its latch, and the slice uses all of them today (11 and 8). Every latch within that budget failed. The NAND latch keeps its stacked node whatever its order or size, and a ratioed latch needs input devices large enough to give hysteresis and is slow to fall. A latch that holds the bound drives inverters or push-pull devices from the comparator outputs and needs 10 to 12 devices, and the comparator needs an equaliser (S6, S8) or a late reset (S7, which moves the thresholds). The smallest such slice would have about 163 devices (shared tail, NMOS equaliser and a ten-device latch), and it was not simulated. S8 is the design that holds the bound with the other rows intact.

One side result may serve later work. With one tail switch shared by the seven comparators and nothing else changed, the thresholds at ss stayed as they are and the outer ones at ff moved from 316.25 to 308.75 mV, with ``resolve_time_ps`` of 460.9 and 275.6 ps at ss and ff (scratch runs of the resolve deck as above).

Track-and-hold device stress
----------------------------

Four mechanisms put 1.8 V devices of the track-and-hold at or near the 1.95 V bound at ff. Before this work the figure was 1.964 V, and the overshoot of the track node hid the other three, which stood at 1.947 to 1.956 V:

- ``M13`` is on when ``ck`` rises, and its gate current through the ``M13`` and ``M12`` channels lifted ``track`` to 1.964 V (``M14`` and ``M15`` from drain to source, ``M18`` from gate to source).
- As ``track`` falls at the end of the pulse, ``M18`` gives its channel charge to ``track_1`` and ``M17`` forms its channel from it. ``track_1`` fell to -0.066 V, so ``M17`` saw 1.956 V from drain to source.
- As ``prev_n`` falls at the start of the pulse, the overlap of ``M12`` pulls ``track_s`` down against the keeper ``M16``. It reached -0.062 V, 1.952 V on ``M12`` and ``M13``.
- As ``track`` rises, the channel of ``M45`` and the drain overlap of ``M44`` lift ``pgate_n`` about 85 mV above vdd while the bottom plate is still held at vss. ``M44`` saw 1.947 V from drain to source, and ``M32`` the same on the other side.

The kept design (H11) deals with each of them:

- The gate of ``M13`` follows ``ck`` through ``R1``, a 0.35 um by 0.75 um ``res_high_po`` of about 1.5 kohm at ff and 2 kohm at ss. ``M13`` then turns off after ``M15`` has taken the track node, and its channel charge goes into a falling node. The overshoot is cancelled only in part, from 74 to 51 mV above vdd (1.941 V). A larger resistor cancels more, but it holds the gate of ``M13`` less firmly while the channel under it rises at the pulse start. 2.5 kohm held the track node to 1.926 V and cost 10 ps of pulse start at ss.
- ``M54`` is an NMOS dummy of half the width of ``M18``, with source and drain on ``track_1`` and gate on ``ck``. It forms its channel on the same edge and takes the charge back, so ``track_1`` stays above -0.034 V. While ``track_1`` is high the dummy has no channel, so it neither loads the falling ``track_1`` at the pulse start nor kicks ``track_1`` while the block is disabled.
- ``M16`` is 12 um instead of 10 um and holds ``track_s`` above -0.056 V (1.946 V, the kept worst device).
- ``M32`` and ``M44`` are 3 um instead of 4 um, which brings the bootstrap gate pair to 1.942 V.
- ``R1``, ``M16`` and the narrower pull-downs delay the switch gate at ss by about 10 ps, which would cost about 0.4 % of settling. ``C9`` shrinks from 3 to 2.4 um square to win it back.

The unbiased figure rises from 1.942 to 1.945 V, because with the smaller ``C9`` the falling ``ck`` edge pulls the track node a little further below vss through the overlap of ``M15`` (-0.055 V).

The kept figures at ff are 1.946 V biased and 1.945 V unbiased, from ``signoff sim signoff/figrix.toml track_hold --corner ff`` on the schematic. The worst device is ``M12`` from drain to source over ``track_s``, and unbiased it is ``M13`` from drain to bulk over the track node. Several other pairs stand within 5 mV of the bound: the track node at the falling ``ck`` edge (1.946 V), ``M32`` and ``M44`` from gate to drain (1.945 V) and ``M37`` from gate to drain (1.945 V, as before this work).

H1 to H3 and H11 were run with ``signoff sim`` as above. H4 to H10 were run in ngspice on a 6.2 ns cut of ``benches/track_hold.sp`` at ff with the schematic netlist and the same models and cells, and at ss for the pulse start. On the design before this work the cut gives the same track node peak as the full bench (1.964 V) and reads the bootstrap gate pair 3.5 mV high. Their pulse start is the time from ``ckprev`` at half supply to ``gate_p`` at vdd + 0.5 V at ss, 295.6 ps before this work.

.. list-table::
   :header-rows: 1
   :widths: 32 14 54

   * - Change
     - Worst device at ff
     - Result
   * - H1: ``C9`` from 3 to 3.5 um square (run with S3 in the slice)
     - 1.956 V
     - The track pulse at ff shrank from 421.5 to 416.3 ps. Not enough. Dropped.
   * - H2: ``C9`` at 4 um square
     - 1.952 V
     - The track pulse at ss shrank from 371.7 to 353.1 ps, and ``settle_error_pct`` at ss rose from 1.38 to 2.2 %. Dropped, like the larger capacitor in Design failures (Track-and-hold).
   * - H3: ``M15`` from 6 to 8 um, to pull the track node down earlier in the ``ck`` edge
     - 1.966 V
     - The larger overlap capacitance adds about as much kick as the earlier pull-down removes, and the unbiased figure rose from 1.942 to 1.954 V. Dropped.
   * - H4: 5 fF from ``pull_p`` onto the track node. ``pull_p`` is the inverted ``ck`` of the sampling devices and falls when ``ck`` rises
     - 1.962 V
     - The overshoot peaks 17 ps into the edge, at ``ck`` = 0.6 V. ``pull_p`` first rises by 50 mV and falls only after ``ck`` has passed 0.9 V, so the capacitor cancels 2.6 mV of the 74 mV. Dropped.
   * - H5: PMOS dummy of half ``M13`` (3 um) on the track node, driven by a local inverter of ``ck`` (4 um low-Vt NMOS, 1 um PMOS)
     - 2.059 V
     - ``ck`` lifts the inverter output to 2.06 V through its gate overlaps, and the output falls only after ``ck`` has passed 0.75 V, again after the peak. The track node reached 1.960 V. Dropped.
   * - H6: ``M13`` on the vdd side of the stack, ``M12`` next to the track node, ``M16`` removed
     - 1.982 V
     - The track node peaked at 1.924 V, but ``M12`` now couples the track node into ``prev_n``, which fell to -0.09 V as the pulse ended, and the track node fell to -0.083 V as it started. While disabled the stack node floats and rose to 2.10 V. ``M12`` at 8 um with a 1 um keeper on ``en`` gave 1.982 V, and 2.036 V unbiased. Dropped.
   * - H7: gate of ``M13`` from a delayed ``ck``, one inverter from ``pull_p`` or two inverters from ``ck``
     - 2.01 to 2.11 V
     - The track node peaked at 1.912 V. While the track node falls, the channel of ``M13`` pulls the new gate node to -0.14 to -0.22 V, and the edges of ``ck`` lift the outputs of the two inverters to 2.01 to 2.05 V. Dropped.
   * - H8: gate of ``M13`` through 1 kohm or 2.5 kohm (ideal resistors)
     - 1.955 V, 1.953 V
     - The track node peaked at 1.939 and 1.926 V, and the worst device moved to ``track_1`` and ``track_s`` as described above. The pulse start at ss was 3.4 and 10 ps later. Led to H11.
   * - H9: ``track_1`` and ``track_s`` by sizes alone, ``M17`` at 1 or 3 um, ``M18`` at 0.5 or 2 um, ``M16`` at 4 or 14 um, with 1 to 2.5 kohm on the gate of ``M13`` except for ``M16`` at 4 um
     - 1.948 to 2.006 V
     - ``M17`` hardly matters (1.953 V at 1 um, 1.963 V at 3 um). ``M18`` at 0.5 um gave 1.948 V but slowed the falling ``track_1`` by 70 ps at ss, and 2 um pulled ``pgate_n`` to -0.068 V. ``M16`` at 4 um let ``track_s`` fall to -0.115 V, and 14 um cost 4 ps of pulse start at ss for 0.6 mV on the worst device against 12 um. Dropped for ``M54`` and ``M16`` at 12 um.
   * - H10: the bootstrap gate by about 10 fF MIM on ``pgate_p`` and ``pgate_n``, or ``M33`` and ``M45`` at 3 um, or ``M32`` and ``M44`` at 6 um (with 1 kohm on ``M13``, ``M54``, ``M16`` at 12 um, and ``C9`` at 2.5 um square for the capacitors and the 6 um pull-downs)
     - 1.946 V, 1.946 V, 1.959 V
     - The capacitors made the pulse start at ss 24 ps later than before this work, and the wider ``M33`` and ``M45`` 13 ps later, against 10 ps with ``M32`` and ``M44`` at 3 um. Wider pull-downs add overlap kick. Dropped for ``M32`` and ``M44`` at 3 um.
   * - H11: ``R1`` on the gate of ``M13``, ``M54``, ``M16`` at 12 um, ``M32`` and ``M44`` at 3 um, ``C9`` at 2.4 um square
     - 1.946 V
     - 1.945 V unbiased. ``settle_error_pct`` at ss is 1.11 % (1.38 % before), and the other figures are in the tables of Threshold error. Kept.

Inside the block the ``ck`` kick on the track node can be moved in time, as ``R1`` does, but not returned. Every node that falls on the ``ck`` edge falls after the peak, because it is driven from ``ck`` through at least one gate. Full neutralisation would need the complementary phase ``ck[k+2]``, which falls on the same edge, as a port of the block, and that changes the lane's wiring.
