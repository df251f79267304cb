Crossed corners
===============

The locked corners pair slow devices with heat, the low supply and high passives (ss), and fast devices with cold, the high supply and low passives (ff). The specification's ranges (1.71 to 1.89 V, -40 to 125 C, either passive corner) also allow the other pairings. We ran each block's shortest bench once at four of them, on the schematic, outside CI. The configuration is ``benches/crossed_corners.toml``. It lives outside ``signoff/``, so CI does not run it, and it holds the same cells and benches as the sign-off configuration with rows for the specification's limits and the design review's bounds.

Every figure below comes from the schematic netlists (no layout), with the track-and-hold as changed for its device stress at ff (see Design failures, Track-and-hold). The threshold bench ran with nominal devices, without mismatch samples, so its figure is the systematic part of the threshold error alone. These runs predate the kickback compensation in the track-and-hold and the slice's unequal ladder (``doc/threshold_attempts.rst``), which took the systematic threshold error at the locked corners from 39 to 101 mV down to 1 to 16 mV. The crossings have not been run again since, so their threshold figures describe the earlier design.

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

Each row was made by ``signoff sim benches/crossed_corners.toml BENCH --corner NAME`` with the bench and crossing of the row. Voltages are the worst across any two terminals of a 1.8 V device.

.. list-table::
   :header-rows: 1
   :widths: 12 16 52 20

   * - Bench
     - Crossing
     - Figures
     - Verdict
   * - return_loss
     - ss_cold
     - worst return loss 22.9 dB
     - met (12 dB min)
   * - return_loss
     - ff_hot_low_supply
     - 23.6 dB
     - met
   * - return_loss
     - ss_low_passives
     - 23.1 dB
     - met
   * - return_loss
     - ff_high_passives
     - 22.7 dB
     - met
   * - ctle
     - ss_cold
     - common mode 8.9 mV from the ladder centre, DC gain 0.68, peaking 8.7 dB, output pole 2.69 GHz
     - met (30 mV)
   * - ctle
     - ff_hot_low_supply
     - 1.7 mV, 0.55, 6.7 dB, 3.54 GHz
     - met
   * - ctle
     - ss_low_passives
     - 4.5 mV, 0.60, 6.4 dB, 3.46 GHz
     - met
   * - ctle
     - ff_high_passives
     - 3.1 mV, 0.58, 9.7 dB, 2.73 GHz
     - met
   * - track_hold
     - ss_cold
     - biased 1.875 V, unbiased 1.762 V, slices 1.897 V, gap 141 ps, pulse 358 ps, settling 0.83 %
     - met (1.95 V, 30 ps)
   * - track_hold
     - ff_hot_low_supply
     - 1.781 V, 1.778 V, slices 1.908 V, gap 93 ps, pulse 406 ps, settling 0.51 %
     - met
   * - track_hold
     - ss_low_passives
     - 1.801 V, 1.784 V, slices 1.914 V, gap 120 ps, pulse 379 ps, settling 0.36 %
     - met
   * - track_hold
     - ff_high_passives
     - 1.956 V, 1.940 V, slices 2.106 V, gap 84 ps, pulse 416 ps, settling 0.27 %
     - missed: biased and slice stress
   * - resolve
     - ss_cold
     - 483 ps
     - met (600 ps)
   * - resolve
     - ff_hot_low_supply
     - 346 ps
     - met
   * - resolve
     - ss_low_passives
     - 466 ps
     - met
   * - resolve
     - ff_high_passives
     - 285 ps
     - met
   * - thresholds
     - ss_cold
     - worst error 61.3 mV (outer thresholds at +-361 mV), 4 of 49 decisions unresolved
     - missed (43 mV)
   * - thresholds
     - ff_hot_low_supply
     - 61.3 mV (+-361 mV)
     - missed
   * - thresholds
     - ss_low_passives
     - 61.3 mV (+-361 mV), 2 of 49 unresolved
     - missed
   * - thresholds
     - ff_high_passives
     - 76.3 mV (+-376 mV)
     - missed
   * - pi_boundary
     - ss_cold
     - shortest pulse 0.460 of the period
     - met (0.40)
   * - pi_boundary
     - ff_hot_low_supply
     - 0.488
     - met
   * - pi_boundary
     - ss_low_passives
     - 0.486
     - met
   * - pi_boundary
     - ff_high_passives
     - 0.472
     - met

Findings
--------

Every block works at every crossing: the CTLE holds its common mode, the interpolator gives no runt pulse, the comparators resolve within 490 ps, and the track-and-hold settles to within 0.9 %. Three figures miss, and all three are listed, not mended.

- **Track-and-hold stress at ff with high passives.** The worst 1.8 V device sees 1.956 V, against 1.964 V at the locked ff corner. It is the same event in both, the track node kicked above vdd by the rising ck edge (M14 drain to source). What was tried and why it stops there is in Design failures, under Track-and-hold. It stays open with the locked ff corner.
- **Slice stress at ff with high passives.** 2.106 V, against 2.104 V at the locked ff corner. The latch's stacked node (n1, n2) is pulled 0.21 V below vss when the comparator output falls, and the off device above it then holds 2.10 V from drain to source for the rest of the evaluation. It stays open with the locked ff corner.
- **Threshold error at all four crossings.** The outer thresholds sit at +-361 to +-376 mV where +-300 mV is ideal, with no mismatch at all. The threshold bench now drives the slice through a clocked track-and-hold, and the held signal reaching the comparators is about 0.8 of the track-and-hold's input at these crossings. The same bench gives 71.3 mV at the locked tt corner and 38.8 mV at the locked ss corner, so the specification's row, stated at the slow corner, passes at nominal but leaves only 4 mV for mismatch. The attenuation belongs to the track-and-hold and slice together (kickback and charge sharing on the hold capacitor) and must be closed with the threshold bench, at every corner and not only the slow one.
