Measured parts at ss
====================

The model's ``timing_margin_ui`` is the worst of 30 parts drawn about the measured thresholds (architecture, Margin of a part). The design review asks for a recorded run of the model over the 30 parts that the threshold bench itself measured at ss (E2), and this is that run.

Run
---

``make measured-parts`` (outside CI) runs ``signoff sim signoff/figrix.toml model --corner ss``, then ``signoff sim signoff/figrix.toml thresholds --corner ss --samples 30 -j 2``, then ``scripts/measured_parts.py`` over both, into ``build/measured_parts``. The model is at ss on the schematic blocks with the extracted slice (capacitance only). The threshold bench runs the extracted slice behind the schematic track-and-hold, with mismatch, seeds 1 to 30. The run below is the only one, at commit 1a9871e. It took 16.5 minutes and 29 CPU-minutes on 2 cores (model 3 minutes, thresholds 13, margins 34 s), with other work on the machine.

The threshold bench measures slice 0 alone in each sample, so a measured part is one sample's seven thresholds in all four slices. Each part takes the model run's own lock (2753.3 ps), tap history (19 tap sets over the 512 words in ACTIVE), noise (1.69 mV rms) and jitter (48.3 ps pp bounded, 1.5 ps rms random), through ``bench.bathtub_margin`` on ``eye.held_decisions``. From the same files the script gives the nominal part 0.3189 UI, the figure the bench printed. The four slices of a measured part share one slice's thresholds, while each drawn part has its own offsets in every slice, so the measured parts check the drawn population. They do not replace it.

Spread
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured parts
     - Drawn parts, same model run
   * - Worst
     - 0.042 UI (sample 24)
     - 0 UI (part 25, counted from 0)
   * - Median
     - 0.292 UI
     - 0.236 UI
   * - Best
     - 0.372 UI (sample 6)
     - 0.321 UI
   * - Below 0.25 UI
     - 6 of 30 (samples 4, 10, 17, 18, 24, 25)
     - 21 of 30
   * - Nominal part
     - 0.319 UI, edges -0.192, +0.159 UI
     - 0.319 UI

No sample failed: each of the 30 searches ended inside its window, and every bathtub was formed.

Each part's figures:

======  ==========================  =======  ===========  ==============
Sample  Worst threshold error (mV)  d2 (mV)  Margin (UI)  Edges (UI)
======  ==========================  =======  ===========  ==============
1       31.25                       -83.75   0.320        -0.160, +0.181
2       16.25                       -108.75  0.258        -0.190, +0.129
3       18.75                       -91.25   0.346        -0.190, +0.173
4       18.75                       -118.75  0.196        -0.165, +0.098
5       36.25                       -98.75   0.309        -0.159, +0.155
6       16.25                       -83.75   0.372        -0.194, +0.186
7       31.25                       -108.75  0.258        -0.194, +0.129
8       18.75                       -81.25   0.351        -0.194, +0.175
9       8.75                        -91.25   0.329        -0.180, +0.164
10      23.75                       -116.25  0.211        -0.165, +0.106
11      8.75                        -103.75  0.284        -0.180, +0.142
12      28.75                       -98.75   0.309        -0.180, +0.155
13      31.25                       -108.75  0.262        -0.160, +0.131
14      18.75                       -108.75  0.258        -0.180, +0.129
15      18.75                       -108.75  0.258        -0.190, +0.129
16      18.75                       -91.25   0.329        -0.190, +0.164
17      38.75                       -131.25  0.093        -0.180, +0.047
18      18.75                       -118.75  0.196        -0.190, +0.098
19      31.25                       -91.25   0.346        -0.180, +0.173
20      31.25                       -91.25   0.320        -0.160, +0.173
21      18.75                       -91.25   0.292        -0.190, +0.146
22      31.25                       -91.25   0.253        -0.194, +0.127
23      18.75                       -96.25   0.322        -0.180, +0.161
24      36.25                       -136.25  0.042        -0.194, +0.021
25      23.75                       -118.75  0.196        -0.180, +0.098
26      31.25                       -98.75   0.292        -0.180, +0.146
27      28.75                       -88.75   0.351        -0.180, +0.175
28      31.25                       -96.25   0.319        -0.160, +0.161
29      18.75                       -91.25   0.329        -0.175, +0.164
30      31.25                       -108.75  0.258        -0.180, +0.129
======  ==========================  =======  ===========  ==============

Findings
--------

- The right edge sets the margin of every part below 0.25 UI. Those six parts are the six whose d2 (ideal -100 mV) lies lowest, at -116 to -136 mV. The margin falls almost in order of d2, from 0.37 UI at -84 mV down to 0.04 UI at -136 mV. The two worst parts, 24 and 17, also have d5 25 to 28 mV above its mean.
- About each comparator's own mean, the samples spread by 8.7 to 14.5 mV rms (12.9 mV rms over the seven). That agrees with the 12.6 mV that the drawn parts assume (``budget.MISMATCH_SIGMA``).
- The threshold bench's mean thresholds differ from the model run's own by -12.1, -9.6, -4.9, +3.9, +2.7, +16.4 and +11.4 mV (d0 to d6). The threshold bench feeds the track-and-hold from a 270 ohm source held at a 1.2 V common mode. The model's slice deck feeds it from the CTLE itself, and its search is coarser: five steps ending in a 4.7 mV bracket, against seven steps ending in 2.5 mV. Which of these differences moves the thresholds was not looked into. A measured part carries the threshold bench's systematic error as well as its mismatch.
- Each sample counts 0 to 6 of its 49 decisions as unresolved. The bench takes the latch's side in those and does not fail on them. The worst threshold errors lie from 8.75 to 38.75 mV, inside the 43 mV row.
- The review formed its figures (7 of 30 below 0.25 UI, worst 0.234 UI, nominal 0.30 UI) from an earlier CI run's front-end files, with other taps, before the margin took the tap sets that the logic held (E1). Those figures do not compare one to one with these.
