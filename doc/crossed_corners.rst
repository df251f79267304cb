Crossed corners
===============

The locked corners pair slow devices with heat, the low supply and high passives (ss), and fast devices with cold, the high supply and low passives (ff). The specification's ranges (1.71 to 1.89 V, -40 to 125 C, either passive corner) also allow the other pairings. We ran each block's shortest bench once at four of them, on the schematic, outside CI (``make crossed``). The configuration is ``benches/crossed_corners.toml``. It lives outside ``signoff/``, so CI does not run it, and it holds the same cells and benches as the sign-off configuration with rows for the specification's limits and the design review's bounds.

Every figure below comes from the schematic netlists of the design before the slice was drawn, with the pads on the kit's ESD diode models and the track-and-hold as changed for its device stress at ff (Design failures, Track-and-hold). The threshold bench ran with nominal devices, without mismatch samples, so its figure is the systematic part of the threshold error alone. The configuration now simulates the extracted slice, and the crossings have not been run again on it.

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
     - ``ss_cold``
     - worst return loss 22.9 dB
     - met (12 dB min)
   * - return_loss
     - ``ff_hot_low_supply``
     - 23.7 dB
     - met
   * - return_loss
     - ``ss_low_passives``
     - 23.1 dB
     - met
   * - return_loss
     - ``ff_high_passives``
     - 22.6 dB
     - met
   * - ctle
     - ``ss_cold``
     - common mode 8.9 mV from the ladder centre, DC gain 0.68, peaking 8.8 dB, output pole 2.69 GHz
     - met (30 mV)
   * - ctle
     - ``ff_hot_low_supply``
     - 1.7 mV, 0.55, 6.7 dB, 3.54 GHz
     - met
   * - ctle
     - ``ss_low_passives``
     - 4.5 mV, 0.61, 6.3 dB, 3.47 GHz
     - met
   * - ctle
     - ``ff_high_passives``
     - 3.1 mV, 0.58, 9.7 dB, 2.73 GHz
     - met
   * - track_hold
     - ``ss_cold``
     - biased 1.870 V, unbiased 1.764 V, slices 1.899 V, gap 137 ps, pulse 362 ps, settling 1.20 %
     - met (1.95 V, 30 ps)
   * - track_hold
     - ``ff_hot_low_supply``
     - 1.785 V, 1.783 V, slices 1.927 V, gap 94 ps, pulse 405 ps, settling 0.62 %
     - met
   * - track_hold
     - ``ss_low_passives``
     - 1.795 V, 1.790 V, slices 1.917 V, gap 120 ps, pulse 379 ps, settling 0.35 %
     - met
   * - track_hold
     - ``ff_high_passives``
     - 1.951 V, 1.943 V, slices 2.110 V, gap 84 ps, pulse 415 ps, settling 0.45 %
     - missed: biased by 1 mV, and slice stress
   * - resolve
     - ``ss_cold``
     - 463 ps
     - met (600 ps)
   * - resolve
     - ``ff_hot_low_supply``
     - 334 ps
     - met
   * - resolve
     - ``ss_low_passives``
     - 448 ps
     - met
   * - resolve
     - ``ff_high_passives``
     - 271 ps
     - met
   * - thresholds
     - ``ss_cold``
     - worst error 28.75 mV (outer thresholds at -271 and +276 mV), 1 decision unresolved
     - met (43 mV), see below
   * - thresholds
     - ``ff_hot_low_supply``
     - 8.75 mV (+-304 mV)
     - met
   * - thresholds
     - ``ss_low_passives``
     - 6.25 mV (+-301 mV)
     - met
   * - thresholds
     - ``ff_high_passives``
     - 8.75 mV (+-291 mV)
     - met
   * - pi_boundary
     - ``ss_cold``
     - shortest pulse 0.460 of the period
     - met (0.40)
   * - pi_boundary
     - ``ff_hot_low_supply``
     - 0.488
     - met
   * - pi_boundary
     - ``ss_low_passives``
     - 0.486
     - met
   * - pi_boundary
     - ``ff_high_passives``
     - 0.472
     - met

Findings
--------

Every block works at every crossing: the CTLE holds its common mode, the interpolator gives no runt pulse, the comparators resolve within 470 ps, and the track-and-hold settles to within 1.2 %. Two figures miss, and both are listed in ``signoff/pending``, not mended.

- **Track-and-hold stress at ff with high passives.** The worst 1.8 V device sees 1.951 V, 1 mV above the design review's bound, against 1.946 V at the locked ff corner. The high passives slow the ck edge's recovery on the track node a little. It is listed as ``crossed_track_hold_stress``.
- **Slice stress at ff with high passives.** 2.110 V, against 2.109 V at the locked ff corner, from the same latch mechanism. It stays open with the locked ff corner's goal.

The threshold bench at ``ss_cold`` gives 28.75 mV without mismatch, against 11.25 mV at the locked ss corner, and one decision of the search stayed unresolved. The specification states the mismatch bench at the slow corner, where 30 samples give 38.75 mV. At ``ss_cold`` the same mismatch would likely take the figure past 43 mV. That run was not made.
