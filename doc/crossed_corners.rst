Crossed corners
===============

The locked corners pair slow devices with heat, the low supply and high passives (ss), and fast devices with cold, the high supply and low passives (ff). The specification's ranges (1.71 to 1.89 V, -40 to 125 C, either passive corner) also allow the other pairings. We ran each block's shortest bench once at four of them, outside CI (``make crossed``). The configuration is ``benches/crossed_corners.toml``. It lives outside ``signoff/``, so CI does not run it, and it holds the same cells and benches as the sign-off configuration with rows for the specification's limits and the design review's bounds.

Every figure below comes from a run at commit 7901449, one bench at one crossing (``signoff sim benches/crossed_corners.toml BENCH --corner NAME``). The flash slice is simulated as extracted from its layout, with capacitance only, and every other block from its schematic, with the pads on the kit's ESD diode models. The column "Schematic slice" gives the earlier run of the same benches on the slice's schematic, before the slice was drawn. The threshold bench ran with nominal devices, without mismatch samples, so its figure is the systematic part of the threshold error alone.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold``
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ``ff_hot_low_supply``
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ``ss_low_passives``
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ``ff_high_passives``
     - ff
     - 1.89 V
     - -40 C
     - high

Results
-------

Voltages are the worst across any two terminals of a 1.8 V device. The return loss, CTLE and interpolator benches do not contain the slice, and their figures are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 12 16 38 20 14

   * - Bench
     - Crossing
     - Extracted slice
     - Schematic slice
     - Verdict
   * - return_loss
     - ``ss_cold``
     - worst return loss 22.9 dB
     - 22.9 dB
     - met (12 dB min)
   * - return_loss
     - ``ff_hot_low_supply``
     - 23.7 dB
     - 23.7 dB
     - met
   * - return_loss
     - ``ss_low_passives``
     - 23.1 dB
     - 23.1 dB
     - met
   * - return_loss
     - ``ff_high_passives``
     - 22.6 dB
     - 22.6 dB
     - met
   * - ctle
     - ``ss_cold``
     - common mode 8.9 mV from the ladder centre, DC gain 0.68, peaking 8.8 dB, output pole 2.68 GHz
     - 8.9 mV, 0.68, 8.8 dB, 2.69 GHz
     - met (30 mV)
   * - ctle
     - ``ff_hot_low_supply``
     - 1.7 mV, 0.55, 6.7 dB, 3.54 GHz
     - 1.7 mV, 0.55, 6.7 dB, 3.54 GHz
     - met
   * - ctle
     - ``ss_low_passives``
     - 4.5 mV, 0.61, 6.3 dB, 3.47 GHz
     - 4.5 mV, 0.61, 6.3 dB, 3.47 GHz
     - met
   * - ctle
     - ``ff_high_passives``
     - 3.1 mV, 0.58, 9.7 dB, 2.73 GHz
     - 3.1 mV, 0.58, 9.7 dB, 2.73 GHz
     - met
   * - track_hold
     - ``ss_cold``
     - biased 1.870 V, unbiased 1.764 V, slices 1.865 V, gap 137 ps, pulse 362 ps, settling 1.13 %
     - 1.870, 1.764, 1.899 V, 137 ps, 362 ps, 1.20 %
     - met (1.95 V, 30 ps)
   * - track_hold
     - ``ff_hot_low_supply``
     - 1.785 V, 1.783 V, slices 1.862 V, gap 94 ps, pulse 405 ps, settling 0.73 %
     - 1.785, 1.783, 1.927 V, 94 ps, 405 ps, 0.62 %
     - met
   * - track_hold
     - ``ss_low_passives``
     - 1.795 V, 1.790 V, slices 1.847 V, gap 120 ps, pulse 379 ps, settling 0.47 %
     - 1.795, 1.790, 1.917 V, 120 ps, 379 ps, 0.35 %
     - met
   * - track_hold
     - ``ff_high_passives``
     - 1.951 V, 1.943 V, slices 2.066 V, gap 84 ps, pulse 415 ps, settling 0.46 %
     - 1.951, 1.943, 2.110 V, 84 ps, 415 ps, 0.45 %
     - missed: biased by 1 mV, and slice stress
   * - resolve
     - ``ss_cold``
     - 597 ps
     - 463 ps
     - met (600 ps), 3 ps to spare
   * - resolve
     - ``ff_hot_low_supply``
     - 419 ps
     - 334 ps
     - met
   * - resolve
     - ``ss_low_passives``
     - 570 ps
     - 448 ps
     - met
   * - resolve
     - ``ff_high_passives``
     - 314 ps
     - 271 ps
     - met
   * - thresholds
     - ``ss_cold``
     - worst error 18.75 mV (outer thresholds at -281 and +291 mV), 3 decisions unresolved
     - 28.75 mV (-271, +276 mV), 1 unresolved
     - met (43 mV) without mismatch, see below
   * - thresholds
     - ``ff_hot_low_supply``
     - 18.75 mV (-304, +311 mV)
     - 8.75 mV (+-304 mV)
     - met without mismatch
   * - thresholds
     - ``ss_low_passives``
     - 16.25 mV (-301, +309 mV), 3 unresolved
     - 6.25 mV (+-301 mV)
     - met without mismatch
   * - thresholds
     - ``ff_high_passives``
     - 3.75 mV (-299, +301 mV)
     - 8.75 mV (+-291 mV)
     - met without mismatch
   * - pi_boundary
     - ``ss_cold``
     - shortest pulse 0.460 of the period
     - 0.460
     - met (0.40)
   * - pi_boundary
     - ``ff_hot_low_supply``
     - 0.488
     - 0.488
     - met
   * - pi_boundary
     - ``ss_low_passives``
     - 0.486
     - 0.486
     - met
   * - pi_boundary
     - ``ff_high_passives``
     - 0.472
     - 0.472
     - met

Findings
--------

Every block works at every crossing. The CTLE holds its common mode, the interpolator gives no runt pulse, every comparator resolves within the specification's 600 ps, and the track-and-hold settles to within 1.2 %. Two figures miss at these crossings, and both are listed in ``signoff/pending``. A pairing outside the four also fails the track-and-hold's bound (the third item).

- **Track-and-hold stress at ff with high passives.** M37 sees 1.951 V, 1 mV above the design review's bound, against 1.946 V for the worst device at the locked ff corner. The cause and three attempts to remove it are below. The row is listed as ``crossed_track_hold_stress``.
- **Slice stress at ff with high passives.** 2.066 V on the extracted slice (2.110 V on its schematic), against 2.065 V at the locked ff corner, from the same latch mechanism. It stays open with the locked ff corner's goal.
- **Track-and-hold stress at ff with 1.89 V and 125 C.** At ff with the high supply, heat and low passives, a pairing that ``make crossed`` does not run, the track-and-hold fails the design review's device-stress bound. At the end of each track pulse the ``track`` node undershoots below ground, which puts more than 1.95 V from gate to source across the PMOS whose gate is ``track`` and across a drain junction beside it, with the extracted slice as the track-and-hold's load. At the locked ff corner, where the same devices are cold, the track-and-hold's worst device stays within the bound (Figrix datasheet, Results). No figure is given for this pairing, because no run of the project has made one. It is listed under ``crossed_track_hold_stress`` with the miss at high passives.

The drawn slice slows every comparator. The resolve time rose by 43 to 134 ps at the crossings, and at ``ss_cold`` the slowest decision (d6 falling) takes 597 ps, 3 ps inside the limit. The cold slow corner is therefore the tightest place for the resolve row, tighter than the locked ss corner (585 ps).

Without mismatch the threshold bench gives 18.75 mV at ``ss_cold``, against 8.75 mV at the locked ss corner in the same configuration (``signoff sim signoff/figrix.toml thresholds --corner ss --samples 0``). Three decisions at ``ss_cold`` and at ``ss_low_passives`` stayed unresolved 0.95 ns after the clock edge, all within 2.5 mV of a threshold. The specification states the mismatch bench at the slow corner, where 30 samples give 38.75 mV. If the mismatch adds as much at ``ss_cold``, that crossing would pass 43 mV. That run was not made.

Track-and-hold stress at ff with high passives
----------------------------------------------

The worst device at ``ff_high_passives`` is M37 of the track-and-hold that samples on ph2 in the bench (``xthb``), with 1.951 V from drain to gate at 8.627 ns. M37 is the bootstrap PMOS that connects the top plate of C1 to the switch gate (``gate_p``) during the track pulse. In the hold its gate (``pgate_p``) sits at vdd while the switch gate is held at vss through the 5 V cascode M38 and M39, so M37 carries the whole supply in every period (1.908 V at this crossing).

At 8.6 ns the bench steps the line from +500 to -500 mV while ``xthb`` holds, and the CTLE output ``inp`` falls by 0.65 V within about 25 ps. The fall couples through the overlap capacitance of the switch M30 and the bottom-plate switch M31 onto the switch gate, which drops to -60 mV, with 46 mV across M38 and 15 mV across M39. M41 gives no help, because ``prev_n`` has only reached 0.3 V at that time. At the locked ff corner the same step takes M37 to 1.945 V (switch gate at -54 mV), so the high passives, through the CTLE's larger peaking, add about 6 mV. The next worst device at this crossing is M12 from drain to source, 1.947 V on the overlap kick on ``track_s`` (Design failures, Track-and-hold), so a cure of M37 alone leaves 3 mV of margin.

We made three attempts, each a single change to the track-and-hold schematic, applied to both halves. Each was run at ``ff_high_passives`` with ``signoff sim benches/crossed_corners.toml track_hold --corner ff_high_passives``, and at the locked corners with ``signoff sim signoff/figrix.toml BENCH --corner C`` (``thresholds`` with ``--samples 0``), on commit 7901449 with the change, the extracted slice and every other block on its schematic. "Before" is the same set of runs without a change. The track pulse (397, 372, 421 and 415 ps at tt, ss, ff and ``ff_high_passives``) and the slice stress (1.957, 1.847, 2.065 and 2.066 V) moved by less than 0.2 ps and 1 mV in every attempt.

.. list-table:: Track-and-hold rows: biased and unbiased stress, gap, settling error, tracking bandwidth
   :header-rows: 1
   :widths: 8 16 16 15 15 15 15

   * - Design
     - Change
     - ``ff_high_passives``
     - tt
     - ss
     - ff
     - Resolve and thresholds at ss
   * - Before
     - none
     - 1.951 V (M37), 1.943 V, 84 ps, 0.46 %, 9.36 GHz
     - 1.869, 1.864 V, 102 ps, 0.35 %, 4.98 GHz
     - 1.790, 1.786 V, 127 ps, 1.32 %, 3.06 GHz
     - 1.946, 1.945 V, 78 ps, 0.36 %, 7.87 GHz
     - 585 ps, 8.75 mV
   * - A1
     - M38 and M50 with four 8 um fingers (W = 32 um), not two
     - 1.947 V (M12, M37 at 1.930 V), 1.943 V, 84 ps, 0.43 %, 8.14 GHz
     - 1.869, 1.864 V, 102 ps, 0.29 %, 4.42 GHz
     - 1.790, 1.786 V, 127 ps, 1.80 %, 2.68 GHz
     - 1.946, 1.945 V, 78 ps, 0.25 %, 6.99 GHz
     - 606 ps (missed), 3.75 mV
   * - A2
     - M39 and M51 at 16 um (four fingers), not 8 um
     - 1.949 V (M51, M37 at 1.948 V), 1.944 V, 84 ps, 0.21 %, 9.29 GHz
     - 1.869, 1.865 V, 102 ps, 0.39 %, 4.98 GHz
     - 1.790, 1.786 V, 127 ps, 2.31 %, 3.03 GHz
     - 1.962 V (M39, missed), 1.946 V, 78 ps, 0.13 %, 7.87 GHz
     - 585 ps, 8.75 mV
   * - A3
     - M38 and M50 with two 12 um fingers (W = 24 um), not 8 um fingers
     - 1.947 V (M12, M37 at 1.937 V), 1.943 V, 84 ps, 0.44 %, 8.70 GHz
     - 1.869, 1.864 V, 102 ps, 0.32 %, 4.70 GHz
     - 1.790, 1.786 V, 127 ps, 1.52 %, 2.86 GHz
     - 1.946, 1.945 V, 78 ps, 0.30 %, 7.42 GHz
     - 589 ps, 8.75 mV

- **A1.** Halving the cascode's resistance halved its drop and took M37 to 1.930 V. The extra drain junction and overlap of M38 load the switch gate, so the bootstrap lifts it about 40 mV less and more slowly, the tracking bandwidth fell by 11 to 13 % at every corner, and the resolve at ss rose from 585 to 606 ps, past the specification's 600 ps.
- **A2.** A wider M39 leaves the switch gate load alone, but M38 carries most of the drop, so the gate still fell to -60 mV and M37 gained only about 3 mV, mostly from ``pgate_p``. The wider device couples more of the rising ck into ``pull_p`` and ``pull_n``, which then overshoot vdd before it is pulled down: 1.949 V at ``ff_high_passives`` and 1.962 V at the locked ff corner, where the row was met before. The settling error at ss also rose from 1.32 to 2.31 %.
- **A3.** Half of A1's extra width kept every locked-corner row (589 ps at ss) and brought the crossing to 1.947 V. At ``ss_cold``, however, the resolve time rose from 597 to 607.5 ps (``signoff sim benches/crossed_corners.toml resolve --corner ss_cold``), which misses the specification's limit at a crossing where it was met. The thresholds there stayed at 18.75 mV.

None of the three was kept, and the track-and-hold is unchanged. Every way of holding the switch gate harder loads that gate or kicks a node of its own. Because the gate is bootstrapped, each fF on it costs boost, tracking bandwidth and then comparator resolve time behind the track-and-hold, and the resolve row has only 15 ps to spare at ss and 3 ps at ``ss_cold``. A3 could be taken again once the resolve row has more margin at ``ss_cold``.
