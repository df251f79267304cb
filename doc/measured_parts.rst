Measured parts at ss
====================

The model's ``timing_margin_ui`` is the worst of 30 parts drawn about the measured thresholds (architecture, Margin of a part). The design review asks for a recorded run of the model over the 30 parts that the threshold bench itself measured at ss (E2), and this is that run.

Run
---

``make measured-parts`` (outside CI) runs ``signoff sim signoff/figrix.toml model --corner ss``, then ``signoff sim signoff/figrix.toml thresholds --corner ss --samples 30 -j 2``, then ``scripts/measured_parts.py`` over both, into ``build/measured_parts``. The model is at ss on the schematic blocks with the extracted slice (capacitance only). The threshold bench runs the extracted slice behind the schematic track-and-hold, with mismatch, seeds 1 to 30. The run below used the logic of commit 6e39c0e, with the lock centring, and ran the same three steps by hand with the threshold samples at ``-j 6`` beside one model run (about 5 minutes). The target's first run, at 1a9871e before the centring and the LMS gear, took 16.5 minutes and 29 CPU-minutes on 2 cores.

The threshold bench measures slice 0 alone in each sample, so a measured part is one sample's seven thresholds in all four slices. Each part takes the model run's own lock (2774.2 ps, with the centring's offset at 3), tap history (one tap set over the 512 words in ACTIVE), noise (1.69 mV rms) and jitter (79.6 ps pp bounded, 1.5 ps rms random), through ``bench.bathtub_margin`` on ``eye.held_decisions``. From the same files the script gives the nominal part 0.4038 UI, the figure the bench printed. The four slices of a measured part share one slice's thresholds, while each drawn part has its own offsets in every slice, so the measured parts check the drawn population. They do not replace it.

Spread
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured parts
     - Drawn parts, same model run
   * - Worst
     - 0.311 UI (sample 20)
     - 0.214 UI (part 14, counted from 0)
   * - Median
     - 0.379 UI
     - 0.302 UI
   * - Best
     - 0.410 UI (sample 15)
     -
   * - Below 0.25 UI
     - 0 of 30
     - 8 of 30
   * - Nominal part
     - 0.404 UI, edges -0.202, +0.208 UI
     - 0.404 UI

No sample failed: each of the 30 searches ended inside its window, and every bathtub was formed.

Each part's figures:

======  ==========================  ===========  ==============
Sample  Worst threshold error (mV)  Margin (UI)  Edges (UI)
======  ==========================  ===========  ==============
1       31.25                       0.339        -0.170, +0.182
2       16.25                       0.398        -0.199, +0.205
3       18.75                       0.399        -0.199, +0.216
4       18.75                       0.349        -0.174, +0.186
5       36.25                       0.338        -0.169, +0.198
6       16.25                       0.407        -0.204, +0.209
7       31.25                       0.336        -0.204, +0.168
8       18.75                       0.407        -0.204, +0.209
9       8.75                        0.379        -0.189, +0.198
10      23.75                       0.349        -0.174, +0.186
11      8.75                        0.379        -0.189, +0.198
12      28.75                       0.379        -0.189, +0.198
13      31.25                       0.339        -0.170, +0.182
14      18.75                       0.379        -0.189, +0.198
15      18.75                       0.410        -0.205, +0.216
16      18.75                       0.399        -0.199, +0.216
17      38.75                       0.379        -0.189, +0.198
18      18.75                       0.398        -0.199, +0.205
19      31.25                       0.379        -0.189, +0.198
20      31.25                       0.311        -0.170, +0.155
21      18.75                       0.398        -0.199, +0.205
22      31.25                       0.407        -0.204, +0.209
23      18.75                       0.379        -0.189, +0.198
24      36.25                       0.323        -0.204, +0.162
25      23.75                       0.392        -0.196, +0.214
26      31.25                       0.379        -0.189, +0.198
27      28.75                       0.379        -0.189, +0.198
28      31.25                       0.339        -0.170, +0.182
29      18.75                       0.369        -0.184, +0.194
30      31.25                       0.379        -0.189, +0.198
======  ==========================  ===========  ==============

Findings
--------

- Every measured part meets 0.25 UI, with 0.311 UI at worst, while 8 of the 30 drawn parts fall below it. A drawn part has 28 independent offsets, one for each comparator of each slice, and its worst slice decides its margin, while a measured part repeats one slice's seven thresholds in all four slices. The drawn population is the harder test, and ``timing_margin_ui`` stays on it.
- At 1a9871e, before the centring and the LMS gear, the same samples gave 0.042 UI at worst, a median of 0.292 UI and 6 of 30 below 0.25 UI, all limited by their right edge, with the lock at 2753.3 ps and 19 tap sets in ACTIVE. The centred lock (21 ps later) and the single tap set now leave both edges at 0.15 UI or more for every sample.
- About each comparator's own mean, the samples spread by 8.7 to 14.5 mV rms (12.9 mV rms over the seven). That agrees with the 12.6 mV that the drawn parts assume (``budget.MISMATCH_SIGMA``).
- The threshold bench's mean thresholds differ from the model run's own by -12.1, -9.6, -4.9, +3.9, +2.7, +16.4 and +11.4 mV (d0 to d6). The threshold bench feeds the track-and-hold from a 270 ohm source held at a 1.2 V common mode. The model's slice deck feeds it from the CTLE itself, and its search is coarser: five steps ending in a 4.7 mV bracket, against seven steps ending in 2.5 mV. Which of these differences moves the thresholds was not looked into. A measured part carries the threshold bench's systematic error as well as its mismatch.
- Each sample counts 0 to 6 of its 49 decisions as unresolved. The bench takes the latch's side in those and does not fail on them. The worst threshold errors lie from 8.75 to 38.75 mV, inside the 43 mV row.
- The review formed its figures (7 of 30 below 0.25 UI, worst 0.234 UI, nominal 0.30 UI) from an earlier CI run's front-end files, with other taps, before the margin took the tap sets that the logic held (E1). Those figures do not compare one to one with these.
