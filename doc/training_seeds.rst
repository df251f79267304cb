Training seeds
==============

Bench ``model`` trains each of its 30 drawn parts once, with one noise seed a part, and takes the worst as ``timing_margin_ui``. One training is a draw, so we train the nominal part and that corner's worst part again with noise seeds 1 to 20. A part that lands away from its usual end point for some seeds shows here before it shows as a flipped row.

``make seeds`` runs bench ``model`` at tt, ss and ff into ``build/seeds`` and then ``scripts/train_seeds.py``, which takes each run's front-end file and trains the nominal part and the worst part with each seed on four worker processes. Each training is judged as the bench judges a part: at its own lock, over its own tap history in 512 words of ACTIVE after the centring, with its own dither in the bounded jitter. Every failed training is listed and makes the script exit 1.

Run
---

The figures below are model figures from ``make seeds`` at commit e3d365d, with the block measurements on the schematic blocks and the extracted slice. The 120 trainings took 479 s on four processes (1,896 CPU-s), on top of the three runs of bench ``model``.

.. list-table::
   :header-rows: 1

   * - Corner and part
     - Bench ``model``
     - Seeds 1 to 20: margin, lowest to highest
     - Median
     - Lock
     - Dither
   * - tt, nominal part
     - 0.522 UI
     - 0.512 to 0.556 UI
     - 0.526 UI
     - 2,761.9 to 2,771.5 ps
     - 1 to 2 codes
   * - tt, part 4 (worst)
     - 0.419 UI
     - 0.414 to 0.484 UI
     - 0.452 UI
     - 2,744.5 to 2,755.0 ps
     - 1 to 2 codes
   * - ss, nominal part
     - 0.466 UI
     - 0.395 to 0.489 UI
     - 0.489 UI
     - 2,756.1 to 2,779.7 ps
     - 0 to 1 codes
   * - ss, part 0 (worst)
     - 0.321 UI
     - 0.280 to 0.341 UI
     - 0.314 UI
     - 2,765.3 to 2,774.0 ps
     - 1 to 2 codes
   * - ff, nominal part
     - 0.581 UI
     - 0.471 to 0.585 UI
     - 0.562 UI
     - 2,745.2 to 2,774.9 ps
     - 1 to 2 codes
   * - ff, part 25 (worst)
     - 0.409 UI
     - 0.395 to 0.501 UI
     - 0.432 UI
     - 2,728.7 to 2,781.0 ps
     - 1 to 2 codes

- Every one of the 120 trainings reached ACTIVE, stayed in it, ended its centring in CENTRE and held the taps [0, 24, 0, 0], the good fixed point of the LMS map.
- The lowest margin over all seeds was 0.280 UI, the worst part at ss with seed 12, against the specification's 0.25 UI. The spread comes from where the centring stops (the locks spread over up to 52 ps, for part 25 at ff) and from the dither.
- The margin at the centring's own sides, before payload, is printed per training in ``build/seeds/seeds.txt`` and was not gated.

The same target at 6d19a6e, before the integral stepped through CENTRE, had one failure: part 3 at ff with seed 6 left ACTIVE in its first word, because its code still slewed when CENTRE ended (Design failures, Logic, Integral wander in the centring). The other 119 trainings of that run ended at [0, 24, 0, 0] with 0.267 UI or more.
