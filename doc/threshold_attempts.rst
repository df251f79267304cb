Slice thresholds and device stress
==================================

The flash slice decides on a signal that floats on the track-and-hold's hold capacitors. When the comparator clock rises, the tails turn on and the seven signal-pair devices form their channels, which draws charge from each hold node. We return the common-mode part of that charge from the comparator clock in the track-and-hold, and take out the remaining gain error in the ladder taps. The device stress of the slice and of the track-and-hold at ff is still above the design review's bound, and the attempts are listed below.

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

The 30-sample figure before is the one in Slice threshold and resolve benches (Results), taken with an earlier version of the track-and-hold's pulse logic. It was not rerun. The 30 samples of T2 range from 11.25 to 38.75 mV, and the worst is an outer threshold at -261.25 mV, where one sample's offset adds to the nominal -8.75 mV. T3 moved the outer references out by 5 mV to centre them. Another sample then gave 38.75 mV at the same threshold, and ff moved to 18.75 mV, so T3 was dropped.

The compensation capacitors take a fixed fraction of the clock swing, while the channel charge follows the threshold voltage, so the kick now lifts the held common mode by 17 mV at ss and lowers it by 29 mV at ff. That is most of what remains between the corners at the outer thresholds. A compensation device that tracks the process, for example a small PMOS whose channel collapses on the clock edge, could narrow it further but was not tried.

The capacitors also load the held nodes during track through the comparator clock driver. The track_hold bench gives the cost:

.. list-table:: Bench ``track_hold``, before and after
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - ``kickback_mv``
     - 22.7 / 20.5
     - 20.6 / 18.1
     - 25.6 / 19.2
   * - ``kickback_cm_mv``
     - -123.1 / 7.6
     - -104.5 / 16.7
     - -155.1 / -29.3
   * - ``settle_error_pct``
     - 0.29 / 0.37
     - 1.14 / 1.38
     - 0.21 / 0.35
   * - ``track_bw_ghz``
     - 5.69 / 5.23
     - 3.32 / 3.13
     - 9.12 / 8.48
   * - ``gap_ps``
     - 102.1 / 102.1
     - 127.5 / 127.5
     - 77.8 / 77.9

The comparators now resolve faster, because the signal pair no longer loses overdrive at the decision. ``resolve_time_ps`` of bench ``resolve`` went from 361.9, 477.2 and 287.0 ps to 347.2, 455.4 and 270.7 ps at tt, ss and ff (limit 600 ps).

Slice device stress
-------------------

Two mechanisms put 1.8 V devices of the slice above the 1.95 V bound at ff (design review, finding R6):

- In the NAND latch, the set device ``MN1a`` (``MN2a``) turns off when its comparator output falls. Part of its channel charge goes into the stacked node ``n1`` (``n2``), which floats while ``MN1b`` is off, and pulls it about 0.21 V below vss. ``MN1b`` then holds 2.10 V from drain to source for the whole evaluation.
- When the comparator clock rises, the reset devices ``M10`` and ``M11`` are still on, and the displacement current of their own gate charge flows through their channel resistance. This lifts both comparator outputs 0.11 to 0.13 V above vdd (2.00 to 2.02 V at ff). Gate capacitance and channel resistance scale inversely with width, so resizing the reset devices hardly changes it. A slower clock edge does, and a shorter channel would, but the channel is at its minimum already.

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

Earlier tries in the same direction, not rerun here (0.42 um set devices, 0.42 um reset devices, 2 fF more output wire, half the comparator clock driver) gave 2.04, 1.985, 1.975 and 1.968 V. The analysis points at two changes that are needed together: a latch without a floating stacked node (or a 5 V device over it), and a comparator clock edge of about 100 ps at ff. Each of them costs resolve time at ss, and in S1 to S4 together they spent more than the margin that the resolve row has. A latch with other internal nets, such as L1, also needs the resolve bench to follow it.

Track-and-hold device stress
----------------------------

The track node overshoots vdd at the sampling edge of ``ck`` by the same mechanism as the comparator outputs. ``M13`` is on when ``ck`` rises, and its gate current through the ``M13`` and ``M12`` channels lifts the node to 1.964 V at ff. The worst device is ``M14`` (drain to source), and ``M15`` and ``M18`` see the same voltage. The limit is still missed, and 1.964 V at ff is the kept figure.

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

A slower ``ck`` edge would remove the overshoot, but the edges come from the interpolators and the clock buffers. Inside the track-and-hold the kick can only be absorbed on the track node, which shortens the track pulse at ss by about as much as it helps at ff.
