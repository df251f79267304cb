Figrix datasheet
================

Figrix is the receive half of a 2 GBd NRZ serial port on SKY130 at 1.8 V, for a network switch or retimer chip. It is a baud-rate ADC receiver. A 100 ohm termination and one CTLE stage drive four bootstrapped track-and-holds and four time-interleaved 3-bit flash slices, and the equalisation (a 4-tap FFE adapted by sign-sign LMS) and the timing recovery (a Mueller-Muller loop steering two phase interpolators) are digital. A sequencer trains the lane on PRBS7 from cold and keeps the trained taps and phase code through idle, so on the model a port whose held codes still lock returns from idle in under a microsecond, and one that falls back to cold training within the specification's 2 us. The IP is delivered as the analog front end ``rx_afe`` (xschem schematics, with the flash slice also drawn in Magic), the logic ``rx_logic`` (SystemVerilog) and a Python model of the lane that trains the real logic and predicts the eye, the bathtub and the training times.

Block diagram
-------------

.. code-block:: text

   rx_afe
   rxp, rxn -> rx_pad -> rx_termination -> rx_ctle -> rx_track_hold[0..3] -> flash_slice[0..3]
                                                             ^ ck[k-1], ck[k]     | d0 .. d3
   cki, ckq -> phase_interpolator[I,Q] -> clock_buffer[I,Q] -+                    |
                 ^ codes                                     |                    |
   --------------|-------------------------------------------|--------------------|--------------------
   rx_logic      |                                           v ck[3:0]            v
                 |            capture, retiming and thermometer decoding
                 |            deserialiser, word_clk = ck[0] / 8
                 |            4-tap FFE ---------------------------> rx_data[31:0], rx_valid
                 |            sign-sign LMS, PRBS7 reference and checker
                 +----------- Mueller-Muller phase loop
                              sequencer ---------------------------> en_afe, en_clk to rx_afe
                              sequencer <--------------------------- link_en, cm_valid, rst_n
                              registers <--------------------------> reg_*

Ports
-----

.. list-table:: ``rx_afe``
   :header-rows: 1
   :widths: 40 10 50

   * - Port
     - Dir
     - Description
   * - ``rxp``, ``rxn``
     - in
     - Line inputs at the pad
   * - ``vdd_termination``, ``vdd_ctle``, ``vdd_track_hold``, ``vdd_slices``, ``vdd_interpolators``, ``vdd_clock_buffers``, ``vss``
     - supply
     - 1.8 V +-5 %, a supply port for each block group
   * - ``ibias``
     - in
     - 20 uA into the lane
   * - ``refp``, ``refn``
     - in
     - Ladder references, 1.4 V and 1.0 V
   * - ``cki_p``, ``cki_n``, ``ckq_p``, ``ckq_n``
     - in
     - 500 MHz at 0, 180, 90 and 270 degrees
   * - ``pi_quad_i0..1``, ``pi_weight_i0..30``, ``pi_quad_q0..1``, ``pi_weight_q0..30``
     - in
     - Interpolator codes from ``rx_logic``
   * - ``en_afe``, ``en_clk``
     - in
     - Bias enable and sampling-clock gate, from ``rx_logic``
   * - ``d0_0..d0_6`` .. ``d3_0..d3_6``
     - out
     - Latched thermometers of slices 0 to 3
   * - ``ck0..ck3``
     - out
     - Sampling phases for the logic

.. list-table:: ``rx_logic``
   :header-rows: 1
   :widths: 40 10 50

   * - Port
     - Dir
     - Description
   * - ``ck[3:0]``, ``ck_capture[3:0]``
     - in
     - Sampling phases, and the same phases on the capture flops' own branches
   * - ``rst_n``
     - in
     - Asynchronous reset
   * - ``d0[6:0]`` .. ``d3[6:0]``
     - in
     - Slice thermometers
   * - ``en_afe``, ``en_clk``, ``pi_quad_*``, ``pi_weight_*``
     - out
     - Front-end enables and interpolator codes
   * - ``link_en``, ``cm_valid``
     - in
     - Wake or idle request, and line common mode settled
   * - ``reg_en``, ``reg_we``, ``reg_addr[7:0]``, ``reg_wdata[15:0]``, ``reg_rdata[15:0]``
     - in, out
     - Register port on ``word_clk``
   * - ``word_clk``
     - out
     - ck[0] divided by eight, 62.5 MHz
   * - ``rx_data[31:0]``, ``rx_valid``
     - out
     - Decisions, index 0 earliest, valid in ACTIVE
   * - ``state[2:0]``, ``phase_code[6:0]``, ``tap_pre`` .. ``tap_post2``, ``timeout``
     - out
     - Sequencer state, applied codes and the sticky time-out flag

The register map is in the README, and the training sequence, the enables and the far end's duties are in the Integration guide.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply
     - 1.8 V +-5 %
   * - Temperature
     - -40 to 125 C
   * - Corners judged in CI
     - tt (1.8 V, 27 C), ss (1.71 V, 125 C, high resistors and capacitors), ff (1.89 V, -40 C, low resistors and capacitors)
   * - Data rate
     - 2 GBd NRZ, 500 ps UI, 32 decisions per 16 ns word
   * - Reference clocks
     - Two 500 MHz pairs in quadrature. The benches drive them rail to rail with 100 ps edges through 50 ohm.
   * - Bias and references
     - 20 uA into ``ibias``, 1.4 V on ``refp`` and 1.0 V on ``refn``
   * - Far end
     - 1.0 Vppd into a matched 100 ohm load from 50 ohm per side, PRBS7 in training, up to 100 ppm off the receiver's clocks
   * - Channel
     - The project's own model of a 30 cm FR-4 stripline with two vias, 14 dB at 1 GHz, 100 nF AC coupling. No compliance with a standard is claimed.

Four other pairings of the supply, temperature and passive ranges were run once, with the extracted slice and outside CI (note Crossed corners): ss at 1.71 V and -40 C with high passives (``ss_cold``), ff at 1.71 V and 125 C with low passives (``ff_hot_low_supply``), ss at 1.71 V and 125 C with low passives (``ss_low_passives``) and ff at 1.89 V and -40 C with high passives (``ff_high_passives``). Every block worked at each of the four crossings. At ff with high passives the track-and-hold missed the design review's device-stress bound by 1 mV, and the slice missed it as it does at the locked ff corner (Open items). At ff with 1.89 V and 125 C (low passives), which is not among the four, the track-and-hold fails the design review's device-stress bound (Open items).

Results
-------

The flash slice is simulated as extracted from its layout (capacitance only) wherever a bench places it, and the other blocks as schematics. Every figure in this section comes from ``signoff run`` of the lane's configuration in CI on a clean clone at commit cf6f1e9, and of the slice's configuration in the same run, unless another run is named. The rows of the model's timing margin, idle exits and cold start come from bench ``model`` at commit e3d365d (``signoff sim signoff/figrix.toml model --corner C``), on the current logic, which holds the main tap, adapts the other taps only near the threshold and centres the lock before payload. The lane and idle rows of the CI run at cf6f1e9 hold the codes that the earlier logic found. The source column says whether a figure comes from the model, the schematic, or the extracted slice with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 28 12 10 10 10 18 12

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Source, bench
     - Status
   * - PRBS7 bit errors at typical, codes found by the logic on the model
     - 0 at tt
     - 0
     -
     -
     - extracted slice, ``lane``
     - met
   * - PRBS7 bit errors at every corner
     - 0
     - 0
     - 0
     - 0
     - extracted slice, ``lane``
     - met
   * - Bits compared after the 12-bit preamble
     - 127 min
     - 127
     - 127
     - 127
     - extracted slice, ``lane``
     - met
   * - Front-end energy
     - 25 pJ/bit at tt
     - 11.4 pJ/bit
     - 9.5 pJ/bit
     - 13.9 pJ/bit
     - extracted slice, ``lane``
     - met
   * - Worst-case eye height at the CTLE output, model against transistors, at ck[k] rising, over the 127 compared bits
     - 20 %
     - 2.9 %
     - 4.7 %
     - 5.0 %
     - model and extracted slice, ``lane``
     - met
   * - Threshold error, 30 mismatch samples, untrimmed
     - 43 mV at ss
     -
     - 38.75 mV
     -
     - extracted slice, ``thresholds``
     - met
   * - Comparator resolve, 20 mV beyond threshold, behind the track-and-hold
     - 600 ps
     - 427 ps
     - 584 ps
     - 316 ps
     - extracted slice, ``resolve``
     - met
   * - Comparator resolve, 20 mV beyond threshold, slice alone
     - 600 ps
     - 416 ps
     - 549 ps
     - 312 ps
     - extracted slice, ``resolve`` of the slice's configuration
     - met
   * - Differential return loss to 1 GHz
     - 12 dB min
     - 27.6 dB
     - 20.7 dB
     - 21.4 dB
     - schematic, ``return_loss``
     - met
   * - Training time from idle exit with held codes, 20 us of IDLE at +100 ppm after 1,472 words of ACTIVE
     - 2 us
     - 448 ns
     - 384 ns
     - 416 ns
     - model, ``model``
     - met
   * - Training time from idle exit, stretch
     - 0.5 us
     - 448 ns
     - 384 ns
     - 416 ns
     - model, ``model``
     - met, held by a goal
   * - Held code against the far end at that exit, in steps of 1/32 UI, and bits slipped
     - 0 bits
     - 0.4, 0
     - -0.2, 0
     - 0.2, 0
     - model, ``model``
     - met, held by a goal
   * - The same exit after 512 words of ACTIVE at +100 and -100 ppm, and the held code against the far end
     -
     - 1,552 ns after a fallback, -2.8; 560 ns, 2.2
     - 496 ns, -4.0; 464 ns, 2.5
     - 1,552 ns after a fallback, 3.2; 432 ns, -0.6
     - model, ``model``
     - no bit slipped, held by goals
   * - Idle exit whose held codes cannot lock, through the fallback to cold training
     - 2 us
     - 1,632 ns
     - 1,584 ns
     - 1,600 ns
     - model, ``model``
     - met, held by a goal
   * - Timing margin at an estimated BER of 1e-12, worst of 30 drawn parts, each trained as itself
     - 0.25 UI
     - 0.419 UI
     - 0.321 UI
     - 0.409 UI
     - model, ``model``
     - met
   * - Timing margin, stretch, worst part
     - 0.35 UI
     - 0.419 UI
     - 0.321 UI
     - 0.409 UI
     - model, ``model``
     - met at tt and ff, missed at ss, gates nothing
   * - Median of the 30 parts, and parts below 0.25 UI
     -
     - 0.506 UI, 0
     - 0.380 UI, 0
     - 0.501 UI, 0
     - model, ``model``
     - measured
   * - Timing margin of the nominal part
     -
     - 0.522 UI
     - 0.466 UI
     - 0.581 UI
     - model, ``model``
     - measured
   * - Peak-distortion eye at the CTLE output where the track-and-holds sample, with their clocks at the lock phase
     -
     - 165 mV
     - 137 mV
     - 135 mV
     - model, ``model``
     - printed
   * - Cold-start training time, with the 581 us common-mode wait and the lock centring
     -
     - 647.0 us
     - 617.7 us
     - 618.0 us
     - model, ``model``
     - printed
   * - Failed checks of the logic bench, its loops closed around the model
     - 0
     - 0
     -
     -
     - Icarus around the model case at tt, ``logic``
     - met
   * - Logic bench cases
     - 3 min
     - 17
     -
     -
     - Icarus, ``logic``
     - met
   * - Channel beyond reach times out and is reported
     - yes
     - yes
     -
     -
     - Icarus, ``logic``
     - met
   * - Held code against the far end after 20 us of IDLE at +100 and -100 ppm, after 1,280 and 512 words of ACTIVE, and bits slipped
     - 0 bits
     - -1.4, -0.2, -0.5, -10.4 steps, 0
     -
     -
     - Icarus, ``logic``
     - met
   * - Unknown output bits after reset, of those checked
     - 0
     - 0 of 153
     -
     -
     - Icarus, ``logic``
     - met
   * - Worst setup and hold slack after routing at the slow and fast corners, 5 % derate
     - 0 ns min
     -
     - +0.171 ns, +0.040 ns
     - +0.476 ns, +0.044 ns
     - routed logic, bench ``flow``, CI run at e8351f7
     - met
   * - Detailed-route violations
     - 0
     - 0
     -
     -
     - routed logic, bench ``flow``
     - met
   * - Derate applied early and late at both corners
     - 5 % min
     - 5 %
     -
     -
     - routed logic, bench ``flow``
     - met

The logic rows are judged at tt alone, because the logic runs in Icarus and no transistor corner bears on it. The energy row is judged at tt, and the ss and ff figures are printed beside it. The six flow rows (four slacks, the route violations and the derate) come from bench ``flow``, which CI runs inside ``signoff run``. The stretch rows held by a goal are judged as the design review's bounds below are, so a miss must stand in the project's pending list.

The design review added bounds of its own, which CI prints beside the specification's rows:

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Bound
     - Limit
     - tt
     - ss
     - ff
     - Source, bench
   * - Worst 1.8 V device voltage in the track-and-hold, biased and unbiased
     - 1.95 V
     - 1.87, 1.87 V
     - 1.79, 1.79 V
     - 1.947, 1.946 V
     - schematic with the extracted slice, ``track_hold``
   * - Worst 1.8 V device voltage in the slice
     - 1.95 V
     - 1.96 V
     - 1.85 V
     - 2.07 V
     - extracted slice, ``track_hold``
   * - Gap between neighbouring track pulses
     - 30 ps min
     - 102 ps
     - 127 ps
     - 78 ps
     - schematic with the extracted slice, ``track_hold``
   * - CTLE output common mode against the ladder centre
     - 30 mV
     - 4.5 mV
     - 2.7 mV
     - 4.4 mV
     - schematic, ``ctle``
   * - Shortest sampling-clock pulse across the quadrant boundaries, of the period
     - 0.40 min
     - 0.48
     - 0.48
     - 0.47
     - schematic, ``pi_boundary``
   * - Coupling-capacitor voltage at the first bit
     - 5 mV
     - 0 mV
     - 0 mV
     - 0 mV
     - extracted slice, ``lane``

The interpolator's phase rose with every code step around each quadrant boundary at all three corners (schematic, ``pi_monotonic``).

Open items
----------

These are listed as open in the project's pending list:

- The design review's device-stress bound in the slice. At ff a 1.8 V device of the extracted slice sees 2.065 V (2.109 V on the schematic). The one design that met the bound needs 197 devices a slice against the specification's 150.
- The design review's device-stress bound in the track-and-hold at two crossed corners. At ff with high passives a 1.8 V device sees 1.951 V (``make crossed``, schematic with the extracted slice, before the track-and-hold's idle fix). At ff with 1.89 V and 125 C (low passives), a pairing that ``make crossed`` does not run, the track-and-hold also fails the bound, and the project gives no figure for it (note Crossed corners, Findings).

The stretch row of the timing margin, missed at ss, is printed and gates nothing. The stretch row of the idle-exit training time is met at every corner and is held by a goal.

Error rates
-----------

A short run proves no low error rate. The lane on transistors compares 127 bits after a 12-bit preamble at each corner, 381 bits in all, with no error, and ngspice's devices are silent in transient. Every rate below 1e-3 is an estimate of the model. The bathtub and the timing margin at 1e-12 assume the noise and jitter of the budget below.

Training
--------

The training times run from ``link_en`` rising to the word holding the first of 127 consecutive correct decisions in ACTIVE. The model's figures come from the real logic in Icarus, running around the model at each corner on that corner's block measurements (bench ``model``, CI run at cf6f1e9). They are in the Results table.

- Cold start. The far end sends PRBS7 at +100 ppm, and ``cm_valid`` rises 581 us after ``link_en``, the time a 0.9 V far-end common-mode step took to settle within 50 mV at tt on the schematic (design review, C3). That wait makes up almost all of the 582 us.
- Idle exit with held codes. The lane has trained from cold without the wait, stayed 5,312 words in ACTIVE and spent 20 us in IDLE, with the far end at +100 ppm.

Idle mode
---------

With ``link_en`` low the lane freezes its loops, holds the four taps, gates the track-and-holds' sampling and the comparator clocks and removes the CTLE's and the track-and-holds' bias, while the interpolators, the clock buffers, ck[3:0] and ``word_clk`` keep running. The phase code keeps turning at a rate that the logic measured from its own code in ACTIVE, so it follows the far end's frequency offset. With ``link_en`` high again the lane goes through BIAS_SETTLE (3 words) and CDR_LOCK with the held codes and DECISION_DIRECTED to ACTIVE, and falls back once to cold training if that path times out (40 and 12 words).

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Idle exit to error-free data, 20 us in IDLE
     - tt
     - ss
     - ff
     - Source
   * - After 5,312 words of ACTIVE, far end at +100 ppm
     - 416 ns
     - 400 ns
     - 416 ns
     - model, bench ``model``, CI run at cf6f1e9
   * - Held code against the far end at the exit, in steps of 1/32 UI
     - -0.5
     - -0.8
     - 1.7
     - the same
   * - After 512 words of ACTIVE, far end at +100 ppm
     - 384 ns
     - 368 ns
     - 512 ns
     - the same
   * - Held code against the far end at the exit
     - 0.5
     - 2.1
     - 4.7
     - the same
   * - After 512 words of ACTIVE, far end at -100 ppm
     - 560 ns
     - 544 ns
     - 672 ns, one bit early
     - model, bench ``model``, CI run at e8351f7
   * - Held code against the far end at the exit
     - -3.6
     - 4.5
     - -14.4
     - the same
   * - Held codes that cannot lock (far end quiet through the warm CDR_LOCK), through the fallback
     - 1,584 ns
     - 1,600 ns
     - 1,584 ns
     - model, bench ``model``, CI run at cf6f1e9

The held rate needs ACTIVE to last 1,216 words (19.5 us) after a cold start for its whole span of 1,024 words. A shorter ACTIVE holds a rate from a shorter span. The lock centring ends before ACTIVE, so its moves no longer reach the span, and after 512 words at +100 and -100 ppm no exit slipped at any corner (bench ``model`` at e3d365d), although the +100 ppm exits at tt and ff fell back to cold training (Design failures, Logic). Below 320 words of ACTIVE the held rate is the loop's integral, low-passed, and over a long idle it can leave the code more than half a UI off.

The logic bench's cases at tt gave, after 20 us of IDLE, 400 and 448 ns after 1,280 words of ACTIVE at +100 and -100 ppm, and 368 and 704 ns after 512 words, with the held code -1.4, -0.2, -0.5 and -10.4 steps from the far end and no bit slipped. A far end quiet from 1 us before idle entry gave 544 ns, and sampling clocks moved half a UI while idle, onto the detector's unstable zero, gave 640 ns with no error in ACTIVE (bench ``logic``, CI run at cf6f1e9).

On transistors the lane was started in IDLE at tt with the codes that the logic held on the model, ``en_afe`` was raised, and ``en_clk`` three words (48 ns) later, as in the logic's own idle exit. With the held interpolator code 45 and taps 0, 23, -2, -1, the front end was awake when ``en_clk`` rose, and the first of 127 error-free bits was sampled 49.3 ns after ``en_afe``, with no error over 155 compared bits of 255 simulated (extracted slice with the other blocks as schematics, bench ``idle``, CI run at cf6f1e9). The codes stay held on transistors, so this time contains no phase re-lock, which the model's 416 ns does contain.

The front end's supply current in IDLE, with the bench's I and Q clocks running, is given below (extracted slice with the other blocks as schematics, bench ``idle``, CI run at cf6f1e9). The interpolators and the clock buffers must keep running, because the logic and the register port run on ck[3:0]. The ladders' current from ``refp`` is shown apart.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block group
     - tt
     - ss
     - ff
   * - Pads and termination
     - 439 uA
     - 364 uA
     - 542 uA
   * - CTLE
     - 101 uA
     - 73 uA
     - 131 uA
   * - Track-and-holds
     - 0.2 uA
     - 0.8 uA
     - 0.1 uA
   * - Slices
     - 0.0 uA
     - 0.2 uA
     - 0.0 uA
   * - Interpolators
     - 2,491 uA
     - 2,419 uA
     - 2,546 uA
   * - Clock buffers
     - 841 uA
     - 811 uA
     - 943 uA
   * - Bias
     - 20 uA
     - 20 uA
     - 20 uA
   * - Total from the supplies
     - 3.89 mA
     - 3.69 mA
     - 4.18 mA
   * - Ladders, from ``refp``
     - 1.44 mA
     - 1.23 mA
     - 1.70 mA
   * - Power, supplies and references
     - 7.6 mW
     - 6.8 mW
     - 8.6 mW

The logic bench's model case is a front-end file written by bench ``model`` at tt and kept with the tests, so its times differ from those of the CI run's own model at tt.

Energy
------

The front end takes 11.4 pJ/bit at tt, 9.5 pJ/bit at ss and 13.9 pJ/bit at ff (extracted slice with the other blocks as schematics, bench ``lane``, CI run at cf6f1e9), against the specification's 25 pJ/bit at tt. The figure is the energy drawn from ``vdd`` and from the two ladder references over the 127 compared bits, divided by 127. The bench feeds the 20 uA of ``ibias`` from ``vdd``, so it is included. The power that the I and Q clock sources deliver into the interpolators and the power of the logic are not included.

.. list-table:: Energy by block group, pJ/bit (bench ``lane``, CI run at cf6f1e9)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block group
     - tt
     - ss
     - ff
   * - Pads and termination
     - 0.40
     - 0.31
     - 0.51
   * - CTLE
     - 4.10
     - 2.87
     - 5.78
   * - Track-and-holds
     - 2.57
     - 2.37
     - 2.90
   * - Slices
     - 0.91
     - 0.89
     - 0.92
   * - Interpolators
     - 2.26
     - 2.08
     - 2.42
   * - Clock buffers
     - 0.82
     - 0.75
     - 0.97
   * - Bias and references
     - 0.30
     - 0.26
     - 0.34
   * - Total
     - 11.35
     - 9.53
     - 13.85

Flash slice
-----------

One slice holds the ladder, seven StrongARM comparators and seven SR latches in 145 devices, against the specification's 150. It is drawn as one row of seven mirror-symmetric comparator tiles (note Flash slice layout).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Area
     - 10,136 um2
   * - Wiring capacitance, extracted
     - 645 fF
   * - DRC against the kit's rules, antenna rules not run
     - no violation
   * - LVS against the schematic
     - 145 devices and 14 ports match

The area and the wiring capacitance are from the slice's configuration in the CI run at 62d155b. DRC and LVS are from ``signoff run signoff/flash_slice.toml --only drc,lvs`` at commit 7901449, which gave the same area.

Logic implementation
--------------------

The logic is SystemVerilog in one module a file, linted by Verilator with every warning enabled. Yosys maps ``rx_logic`` to 24,808 generic cells (``make rtl`` at 5c8ca38, with the LMS's registered correlations, the filtered gear and CENTRE; 23,449 at 72dc8c7). The capture flops take the slices' latch outputs on clock branches of their own, and the latch outputs changed between 304 and 980 ps after their sampling edge over the three corners (bench ``lane``, CI run at cf6f1e9), which bounds the capture branches' latency. The constraints take 0.990 ns as the latest change.

The word logic is cut into registered stages of one word, and the detector works on the ADC codes ahead of the FFE, so the loop sees a code change four words after it is applied, as the logic bench measures by stepping the code once under the override (README, Word pipeline). In ACTIVE LMS runs in a slow gear that keeps the taps within one LSB, and a lock centring moves the detector's offset to each side in turn and settles where the mean code magnitude is largest, which lies within about 20 ps of the bathtub's centre on the model (README, Lock centring). The logic is placed and routed by the kit's stock OpenROAD flow on sky130hd inside CI (bench ``flow``), with the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners, a 5 % derate early and late, the latch inputs' ``-max`` and ``-min`` delays from the lane's latch timing, and each corner timed alone after extraction of the routed nets. The figures below are from bench ``flow`` in the CI run at e8351f7, on 6 cores, with the latch inputs' ``-max`` delay at 0.990 ns, except the branch latency, which is from the CI run at 9b42a87 and was not read from the later runs.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Routed logic
     - slow
     - fast
   * - Worst setup slack
     - +0.171 ns
     - +0.476 ns
   * - Worst hold slack
     - +0.040 ns
     - +0.044 ns
   * - Capture paths, worst setup and hold slack
     - 0.301, 0.726 ns
     - 0.476, 0.746 ns
   * - ck_capture branch latency
     - 0.37 to 0.41 ns
     - 0.14 to 0.16 ns
   * - Detailed-route and antenna violations
     - 0, 0
     -
   * - Cells, without fill and tap cells
     - 17,288
     -

The flow took 22.1 minutes on 6 cores in that run, beside a release run of the whole configuration, and 12.2 minutes in the CI run at cf6f1e9 on a machine to itself, most of it in detailed routing (README, Logic flow). The run at cf6f1e9 left 4 nets that break the antenna rule after its one repair round, which no row of the specification judges.

Model budget
------------

The model's bathtub carries these noise and jitter terms. The figures are from bench ``model`` at ss with the extracted slice, in the CI run at cf6f1e9.

.. list-table::
   :header-rows: 1
   :widths: 32 18 50

   * - Term
     - Value at ss
     - Origin
   * - CTLE output noise
     - 0.74 mV rms
     - measured, ``.noise`` of the CTLE with channel, pads and one track-and-hold in track, 1 MHz to 20 GHz
   * - Comparator noise
     - 1.50 mV rms
     - assumed from the architecture's voltage budget, because ngspice's transient devices are silent
   * - kT/C
     - 0.23 mV rms
     - calculated for the 210 fF hold capacitors at 125 C
   * - Pedestal
     - -0.26 mV
     - measured, inside the measured thresholds
   * - Kickback
     - -13.5 mV
     - measured, inside the measured thresholds
   * - Threshold error, systematic
     - 22.5 mV
     - measured behind the clocked track-and-hold
   * - Threshold offsets, mismatch
     - 12.6 mV rms
     - measured, the threshold bench's spread at ss about each comparator's own mean on the extracted slice. Static in a part, so drawn once a comparator and slice for each of 30 parts, and not added as noise.
   * - Random jitter
     - 1.5 ps rms
     - assumed from the architecture's timing budget
   * - Interpolator quantisation
     - 15.6 ps pp
     - one step of 32 per UI
   * - Loop dither
     - 15.6 ps pp
     - measured, peak-to-peak applied code of the nominal part in ACTIVE after the lock centring on the corner's model; each drawn part carries its own
   * - Interpolator nonlinearity
     - 15 ps pp
     - assumed from the architecture's budget, 0.8 ps measured at three codes
   * - Slice skew
     - 2.1 ps pp
     - measured
   * - Duty-cycle error
     - 11.0 ps
     - measured, reaches the slices as the skew of ck[2] and is not added again
   * - Far-end frequency offset
     - 100 ppm
     - assumed, followed by the loop's integral path

The noise in the eye sums to 1.69 mV rms and the nominal part's bounded jitter to 48.3 ps peak to peak at ss (bench ``model`` at e3d365d), with 1.5 ps rms of random jitter beside it. The bathtub averages the BER over the tap sets that the logic held in ACTIVE, each weighted by its words, and the timing margin is that of the worst of 30 parts drawn with the mismatch above, each trained by the logic as itself and judged at its own lock with its own taps and dither, with the nominal part printed beside it.

Plots
-----

.. figure:: plots/channel_loss.png

   The channel model's insertion loss and one-UI pulse, from ngspice runs of the channel alone by ``scripts/plot_channel.py`` (``make plots``), as committed at 34bf487.

.. figure:: plots/lane_eye_tt.png

   The CTLE output over the lane's compared bits at tt, transistors with the extracted slice against the model's superposition, from bench ``lane`` at tt of the CI run at b50fad6, before the track-and-hold's idle fix (``scripts/plot_lane_eye.py``, not redrawn since).

.. figure:: plots/bathtub.png

   The model's bathtub after the FFE and the quantiser at tt, ss and ff, from bench ``model`` at each corner at e3d365d (run by ``make seeds``), drawn by ``scripts/plot_bathtub.py``. Solid lines are the nominal part and dotted lines the worst of the 30 parts, each trained as itself and drawn about its own centred lock with the taps that it held.

.. figure:: plots/training_cold_start.png

   Cold start at tt, from the logic in Icarus around the logic bench's model case, a front-end file written by bench ``model`` at tt before the slice was drawn and kept with the tests (``scripts/plot_training.py`` of ``make plots``, run on the logic of commit cf6f1e9). It shows 582.10 us, against 582.5 us in the CI run's model at tt.

.. figure:: plots/training_idle_exit.png

   Idle exit after 5,312 words of ACTIVE and 20 us in IDLE at +100 ppm, from the same case and run. It shows 432 ns, against 416 ns in the CI run's model at tt, whose model case differs.

.. figure:: plots/flash_slice_layout.png

   The drawn slice, from the GDS that ``signoff extract signoff/flash_slice.toml`` writes, by ``scripts/plot_layout.py`` (``make plots``), as committed at b50fad6.
