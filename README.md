# Figrix

Figrix is the receive half of a 2 GBd NRZ serial port on SKY130 at 1.8 V, for a network switch or retimer chip. It is a baud-rate ADC receiver: one CTLE stage drives four time-interleaved 3-bit flash slices, and equalisation and timing recovery are digital. The logic keeps its trained FFE taps and phase code through idle, so a port whose held codes still lock comes back in under a microsecond instead of re-adapting analog loops, and one that falls back to cold training within the specification's 2 us. A Python model of the front end, built from block simulations at each corner, trains the real logic and predicts the eye, the bathtub and the training times.

```
bench TX -> channel -> rx_pad -> rx_termination -> rx_ctle -+-> rx_track_hold[0..3] -> flash_slice[0..3] -> rx_logic
 PRBS7      RLGC        ESD      100 ohm diff.              |        ^ ck[k-1], ck[k]      ^ comparator clock      |
 1.0 Vppd   14 dB@1GHz                                      |  clock_buffer[I,Q] <- phase_interpolator[I,Q] <- codes
                                                            |        bench I/Q 500 MHz          taps, phase code, sequencer
```

## Results

The flash slice is simulated as extracted from its drawn layout (capacitance only) wherever a bench uses it, and the other blocks as schematics. The last column says whether a figure comes from the model, the schematic, or the extracted slice with the other blocks as schematics. Unless another run is named, they come from `signoff run` of `signoff/figrix.toml` in `.ci/run` on a clean clone at commit cf6f1e9, and the slice's own configuration from the same run. The rows of the lane, the idle exit on transistors, the logic and the flow that name the CI run at 0a6b2e4 come from `.ci/run` on a clean clone at that commit, with the current logic, and the model's rows name their own runs (`signoff sim signoff/figrix.toml model --corner C` at the commit named, which gave the same figures in that CI run). The rows that name no run are block figures of the run at cf6f1e9, whose blocks have not changed since.

| Row or figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| PRBS7 bit errors over 127 compared bits, codes found by the logic on the model | 0 | 0 | 0 | 0 | extracted slice, bench `lane`, CI run at 0a6b2e4 |
| Interpolator code found by the logic on the model, after the lock centring, taps 0, 24, 0, 0 | | 4 | 121 | 16 | model on the extracted slice's thresholds, bench `lane`, CI run at 0a6b2e4 |
| Eye height at the CTLE output, model against transistors, at ck[k] rising, over the 127 compared bits | 20 % | 2.9 % | 3.7 % | 2.7 % | model and extracted slice, bench `lane`, CI run at 0a6b2e4 |
| Eye height at the CTLE output, transistors, at ck[k] rising, over the 127 compared bits | | 212 mV | 206 mV | 163 mV | extracted slice, bench `lane`, CI run at 0a6b2e4 |
| Front-end energy | 25 pJ/bit at tt | 11.4 pJ/bit | 9.5 pJ/bit | 13.9 pJ/bit | extracted slice, bench `lane`, CI run at 0a6b2e4 |
| Coupling-capacitor voltage at the first bit | 5 mV | 0 mV | 0 mV | 0 mV | extracted slice, bench `lane` |
| Differential return loss to 1 GHz | 12 dB min | 27.6 dB | 20.7 dB | 21.4 dB | schematic, bench `return_loss` |
| Comparator resolve, 20 mV beyond threshold, behind the track-and-hold | 600 ps | 427 ps | 584 ps | 316 ps | extracted slice, bench `resolve` |
| Comparator resolve, 20 mV beyond threshold, slice alone | 600 ps | 416 ps | 549 ps | 312 ps | extracted slice, bench `resolve` of `signoff run signoff/flash_slice.toml` |
| Threshold error, 30 mismatch samples behind the track-and-hold | 43 mV at ss | | 38.75 mV | | extracted slice, bench `thresholds` |
| Training time from idle exit with held codes, 20 us of IDLE at +100 ppm after 1,472 words of ACTIVE | 2 us (0.5 us stretch) | 448 ns | 384 ns | 416 ns | model, bench `model` at e3d365d |
| Held code against the far end at that exit, in steps of 1/32 UI, and bits slipped | 0 bits | 0.4, 0 | -0.2, 0 | 0.2, 0 | model, bench `model` at e3d365d |
| The same exit after 512 words of ACTIVE, and the held code against the far end | | 1,552 ns after a fallback, -2.8 | 496 ns, -4.0 | 1,552 ns after a fallback, 3.2 | model, bench `model` at e3d365d (Design failures, Logic: Short ACTIVE before an idle) |
| Idle exit whose held codes cannot lock, through the fallback to cold training | 2 us | 1,632 ns | 1,584 ns | 1,600 ns | model, bench `model` at e3d365d |
| The exit after 512 words of ACTIVE at -100 ppm, the held code against the far end, and bits slipped | 0 bits | 560 ns, 2.2, 0 | 464 ns, 2.5, 0 | 432 ns, -0.6, 0 | model, bench `model` at e3d365d |
| Timing margin at an estimated BER of 1e-12, worst of 30 drawn parts, each trained as itself | 0.25 UI (0.35 stretch) | 0.419 UI (part 4) | 0.321 UI (part 0) | 0.409 UI (part 25) | model, bench `model` at e3d365d |
| Worst part trained again with seeds 1 to 20, lowest and median margin | | 0.414, 0.452 UI | 0.280, 0.314 UI | 0.395, 0.432 UI | model, `make seeds` at e3d365d (note Training seeds) |
| Median of the 30 parts, and parts below 0.25 UI | | 0.506 UI, 0 | 0.380 UI, 0 | 0.501 UI, 0 | model, bench `model` at e3d365d |
| Timing margin, nominal part (seed 1) | | 0.522 UI | 0.466 UI | 0.581 UI | model, bench `model` at e3d365d |
| Worst part's bathtub edges from its own lock, its lock and its dither | | -0.209, +0.260 UI, 2,747 ps, 2 codes | -0.160, +0.224 UI, 2,768 ps, 1 code | -0.320, +0.205 UI, 2,777 ps, 1 code | model, bench `model` at e3d365d |
| Margin at the locks that payload meets while the centring moves the lock, worst part | 0.25 UI (goal) | 0.419 UI | 0.321 UI | 0.409 UI | model, bench `model` at e3d365d; the centring ends before payload |
| Margin at the centring's outermost sides in CENTRE, before payload, worst part | | 0.229 UI | 0.131 UI | 0.070 UI | model, bench `model` at e3d365d |
| Trainings (30 parts and the nominal part) whose taps ended away from the LMS map's good fixed point, and parts that left ACTIVE | 0 (goals) | 0, 0 | 0, 0 | 0, 0 | model, bench `model` at e3d365d |
| Taps that every training held over its 512 words of ACTIVE | | 0, 24, 0, 0 | 0, 24, 0, 0 | 0, 24, 0, 0 | model, bench `model` at e3d365d |
| Lock offset that the nominal part's centring settled to, in detector units (start 5) | | 13 | 2 | 3 | model, bench `model` at e3d365d |
| Peak-distortion eye at the CTLE output where the track-and-holds sample, with their clocks at the lock phase | | 165 mV | 137 mV | 135 mV | model, bench `model` |
| Cold-start training time, with the 581 us common-mode wait and the lock centring | | 647.0 us | 617.7 us | 618.0 us | model, bench `model` at e3d365d |
| Logic bench failures over 18 cases, time-out case reported | 0 | 0, yes | | | Icarus around the model case at tt, bench `logic` at e3d365d with the cases' centring on 32-word sides |
| Held code against the far end after 20 us of IDLE at +100 and -100 ppm, after 1,280 and 512 words of ACTIVE, and bits slipped | 0 bits | 0.4, 0.7, -0.8, 1.8 steps, 0 | | | Icarus, bench `logic` at e3d365d |
| Loop delay from a code step to the detector, and the filtered gear's hold | | 4 words, 5 words | | | Icarus, bench `logic` at e3d365d |
| Lock centring from 10 units off the default start, its centre and its words of CENTRE, against the default start's centre | | -5 to 11 in 7,104 words, 12 | | | Icarus, bench `logic` at e3d365d |
| Unknown output bits after reset, of those checked | 0 | 0 of 153 | | | Icarus, bench `logic` at e3d365d |
| Loop dither in ACTIVE after the centring, peak to peak, nominal part | | 2 codes | 1 code | 2 codes | model, bench `model` at e3d365d |
| Worst 1.8 V device voltage in the track-and-hold, biased and unbiased | 1.95 V | 1.87, 1.87 V | 1.79, 1.79 V | 1.947, 1.946 V | schematic with the extracted slice, bench `track_hold` |
| Worst 1.8 V device voltage in the slice | 1.95 V | 1.96 V | 1.85 V | 2.07 V | extracted slice, bench `track_hold` |
| Track pulse and gap to neighbour | gap 30 ps | 397 ps, 102 ps | 372 ps, 127 ps | 421 ps, 78 ps | schematic with the extracted slice, bench `track_hold` |
| Kickback on the held signal, differential and common mode | | -20.5, 4.3 mV | 15.4, 17.6 mV | -18.1, -24.1 mV | extracted slice, bench `track_hold` |
| CTLE DC gain and peaking at 1 GHz | about 0.6, 8 dB | 0.60, 8.1 dB | 0.68, 8.3 dB | 0.55, 7.2 dB | schematic, bench `ctle` |
| CTLE output common mode against the ladder centre | 30 mV | 4.5 mV | 2.7 mV | 4.4 mV | schematic, bench `ctle` |
| Shortest clock pulse across quadrant boundaries | 0.40 of the period | 0.48 | 0.48 | 0.47 | schematic, bench `pi_boundary` |
| Interpolator steps around the quadrant boundaries, monotonic | | 11.7 to 16.0 ps, yes | 14.0 to 18.7 ps, yes | 10.7 to 17.6 ps, yes | schematic, bench `pi_monotonic` |
| Lane bench CPU time (transistor lane alone) | 900 s | 201 s (159 s) | 182 s (148 s) | 228 s (183 s) | bench `lane` under CI's load, CI run at 0a6b2e4 |
| Model bench CPU time, block measurements | 180 s | 44 s | 40 s | 44 s | bench `model` under CI's load, CI run at 0a6b2e4 |
| Logic bench CPU time | 300 s | 200 s | | | bench `logic` at e3d365d, beside other benches |
| Slice devices | 150 | 145 | | | `tests/test_slice_devices.py`, and LVS of the drawn slice |
| Slice area and wiring capacitance | | 10,136 um2, 645 fF | | | extracted slice, `signoff run signoff/flash_slice.toml` |
| Logic cells, generic after Yosys synthesis | | 24,808 | | | `make rtl` at 5c8ca38 (23,449 at 72dc8c7) |
| Idle exit on transistors, en_afe to the first of 127 error-free bits, codes held from the model, `en_clk` 48 ns after `en_afe` | | 49.7 ns, 0 errors | | | extracted slice, bench `idle`, CI run at 0a6b2e4 |
| Front-end supply current in IDLE (and from refp) | | 3.89 mA (1.44 mA) | 3.69 mA (1.23 mA) | 4.18 mA (1.70 mA) | extracted slice, bench `idle` |
| Logic after routing, worst setup and hold slack, 5 % derate | 0 ns | | +0.154, +0.039 ns | +0.476, +0.044 ns | routed logic, bench `flow`, CI run at 11c9d64 (Logic flow) |
| Logic after routing, route and antenna violations, cells | 0 route violations | 0, 2, 19,862 cells | | | routed logic, bench `flow`, CI run at 11c9d64, 15.6 minutes on 6 cores (Logic flow); 0, 5 and 19,736 at 0a6b2e4 |

The front end's energy splits by block as follows (pJ/bit over the compared bits, same run, bench `lane`). Each block group has its own supply port on `rx_afe`, and the references are the ladders' current from `refp` and `refn`.

| Block group | tt | ss | ff |
|---|---|---|---|
| Pads and termination | 0.40 | 0.31 | 0.51 |
| CTLE | 4.10 | 2.87 | 5.78 |
| Track-and-holds | 2.57 | 2.37 | 2.90 |
| Slices | 0.91 | 0.89 | 0.92 |
| Interpolators | 2.26 | 2.08 | 2.42 |
| Clock buffers | 0.82 | 0.75 | 0.97 |
| Bias and references | 0.30 | 0.26 | 0.34 |
| Total | 11.35 | 9.53 | 13.85 |

In IDLE the interpolators and the clock buffers keep running, because the logic runs on the recovered clock, and they draw most of the idle current. The termination's centre-tap divider holds the line's common mode.

The logic is placed and routed by the kit's stock OpenROAD flow inside CI, and meets setup and hold at the slow and the fast Liberty corner with a 5 % derate, with no route violation (Logic flow). The CI run at 11c9d64 left 2 nets that break the antenna rule after detailed routing's one repair round (5 at 0a6b2e4), which no row judges.

The design review's bound on the slice's device stress is missed at ff and listed in `signoff/pending`, with the one design that met it and why it was not kept (more devices than the specification allows a slice).

Rows of the specification that are not met yet, the design review's bounds that are missed, and parts not built yet are listed in `signoff/pending`, which CI prints. The short lane run shows no low error rate: it compares 127 bits, and every rate below 1e-3 is an estimate of the model.

## Blocks

Every analog block is a leaf xschem schematic in `xschem/`, with the reason for each size beside the device. The build writes their netlists to `build/xschem/`. The flash slice is also drawn, by the Magic script `layout/flash_slice.tcl` (`make layout` writes it to `build/layout/`), and `signoff` extracts it for every bench that places it (note Flash slice layout). `spice/rx_afe.spice` places them with the ports below. The channel model is `channel/channel.spice`, the logic is SystemVerilog in `rtl/`, and the model is Python in `figrix/model/`.

| Block | Count | Function |
|---|---|---|
| `rx_pad` | 2 | ESD diode pair (the kit's ESD models), about 60 fF at 1.1 V |
| `rx_termination` | 1 | 50 ohm per side of `res_high_po` segments to a centre tap held at 1.1 V |
| `rx_ctle` | 1 | Source-degenerated NMOS pair with common-mode feedback to the ladder centre, and the lane's bias master (`vbn`) |
| `rx_track_hold` | 4 | Bootstrapped switches onto MIM hold capacitors, own track pulse from ck[k-1] and ck[k], comparator clock for its slice |
| `flash_slice` | 4 | Ladder, seven `strongarm` comparators and seven `sr_latch`, 145 devices, drawn in Magic and simulated as extracted |
| `phase_interpolator` | 2 | Current-mode interpolator, Gray quadrant and 31-line thermometer weight |
| `clock_buffer` | 2 | CML to CMOS with duty-cycle correction, two of the four phases each |
| `rx_logic` | 1 | Capture and retiming, thermometer decoding, deserialisation, 4-tap FFE, sign-sign LMS, Mueller-Muller phase loop, PRBS7 reference and checker, quiet-line detector, sequencer, registers |

### Ports of `rx_afe`

| Port | Dir | Description |
|---|---|---|
| `rxp`, `rxn` | in | Line inputs at the pad |
| `vdd_termination`, `vdd_ctle`, `vdd_track_hold`, `vdd_slices`, `vdd_interpolators`, `vdd_clock_buffers`, `vss` | supply | 1.8 V +-5 %, a supply port for each block group (pads and termination, CTLE, track-and-holds, slices, interpolators, clock buffers) |
| `ibias` | in | 20 uA from the chip's bias block, into the lane |
| `refp`, `refn` | in | Ladder references, 1.4 V and 1.0 V |
| `cki_p`, `cki_n`, `ckq_p`, `ckq_n` | in | 500 MHz phases 0, 180, 90 and 270 degrees |
| `pi_quad_i0..1`, `pi_weight_i0..30`, `pi_quad_q0..1`, `pi_weight_q0..30` | in | Interpolator codes (Gray quadrant, thermometer weight) |
| `en_afe`, `en_clk` | in | Bias enable for CTLE and track-and-holds, and the sampling-clock gate |
| `d0_0..d0_6` .. `d3_0..d3_6` | out | Latched thermometer outputs of slices 0 to 3 |
| `ck0..ck3` | out | Buffered sampling phases for the logic |

### Ports of `rx_logic`

| Port | Dir | Description |
|---|---|---|
| `ck[3:0]` | in | Sampling phases for the deserialiser, the word clock and all other logic |
| `ck_capture[3:0]` | in | The same phases on the capture flops' own short branches |
| `rst_n` | in | Asynchronous reset, released in step with each clock |
| `d0[6:0]` .. `d3[6:0]` | in | Latched thermometers of the slices |
| `en_afe`, `en_clk` | out | Front-end enables |
| `pi_quad_i[1:0]`, `pi_weight_i[30:0]`, `pi_quad_q[1:0]`, `pi_weight_q[30:0]` | out | Interpolator codes, Q 32 steps on |
| `link_en` | in | High to power up or wake, low to enter idle with the codes held |
| `cm_valid` | in | Line input common mode in range, from the chip |
| `reg_en`, `reg_we`, `reg_addr[7:0]`, `reg_wdata[15:0]`, `reg_rdata[15:0]` | in, out | Register port in the word-clock domain |
| `word_clk` | out | ck[0] divided by eight, 62.5 MHz |
| `rx_data[31:0]`, `rx_valid` | out | Decisions (index 0 earliest), high in ACTIVE |
| `state[2:0]`, `phase_code[6:0]`, `tap_pre` .. `tap_post2`, `timeout` | out | Sequencer state, applied codes and the sticky time-out flag |

## Clocking

Slice k samples at the rising edge of ck[k] and is captured on ck_capture[(k+3) mod 4], 1.5 ns later. Retiming then walks each slice from ck[p] to ck[p-1], 1.5 ns a hop, until it reaches ck[0], and the word clock is ck[0] divided by eight. The lane bench measures when the latch outputs change after their sampling edge, which bounds the capture flops' clock latency:

| Corner | Earliest change | Latest change |
|---|---|---|
| tt | 392 ps | 636 ps |
| ss | 494 ps | 980 ps |
| ff | 304 ps | 478 ps |

These are the extremes over the four slices in the CI run's lane bench at cf6f1e9, with the extracted slice. The latest change at ss is slice 1's, where a sample lay close to a threshold; the other three slices changed by 734 ps at the latest. The flow's constraints take 0.990 ns as the `-max` input delay, 10 ps above it (0.862 ns before that run, the latest change at ss in the CI run at b50fad6), and 0.289 ns as the `-min` delay, 15 ps below the earliest change of 303.7 ps at ff. A slice's outputs therefore hold from the latest change until the earliest change after its next sampling edge, 2 ns later, and the capture edge at 1.5 ns leaves at least 0.52 ns of setup at ss and 0.80 ns before the outputs move again at ff. The capture flops' clock tree must stay inside that window (design review, D4).

### Word pipeline

The word logic is cut into stages of one word (16 ns), because at ss_100C_1v60 a 64-term sum or the FFE with its decoders alone takes more than a word in the kit's cells. The hold register on ck[0] loads half a word ahead of `word_clk`, and the thermometer decoders sit between it and the word register, a path that the constraints declare with 8 ns of setup and of hold.

| Stage | Starts at | Ends at, registered |
|---|---|---|
| Decode | hold register (ck[0]) | word register of 32 codes |
| W1 | word register, taps' multiples | FFE outputs and decisions, the detector's four partial sums, the quiet detector's counts, the word's code magnitude for the lock centring |
| W2 | W1's registers | the detector's sum less the lock offset, the quiet flag, the LMS error signs and count of small outputs, the checker's error count, the centring's sums |
| W3 | W2's registers | the loop filter, the phase code and interpolator lines, the LMS steps, the sequencer |

The detector and the quiet detector work on the word register's codes, ahead of the FFE, so the loop sees a code change four words after it is applied, as before the pipeline (Design failures, Logic). A tap reaches the LMS comparisons three words after it steps, and the LMS waits for it.

The routed logic keeps the capture branches well inside the latch window. The figures below are from bench `flow` in the CI run at 9b42a87 (the routed `rx_logic` on sky130hd, on 4 cores), and a run of `python3 benches/flow.py` at e997268 with the same logic and settings gave the same figures, with each Liberty corner timed alone after extraction with the flow's rules and with a 5 % derate. Latencies count from the clock ports.

| Routed logic | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|
| ck_capture[k] branches (capture flops) | 0.37 to 0.41 ns | 0.14 to 0.16 ns |
| ck[0] tree | 0.75 to 0.83 ns | 0.30 to 0.33 ns |
| ck[1] and ck[2] trees | 0.37 to 0.42 ns | 0.14 to 0.16 ns |
| word_clk, through the divider | 4.23 to 4.82 ns | 1.54 to 1.76 ns |
| Capture paths, worst setup and hold slack | 0.429 and 0.726 ns | 0.604 and 0.746 ns |
| Hop paths, worst setup and hold slack | 0.155 and 0.039 ns | 1.188 and 0.044 ns |
| Whole logic, worst setup and hold slack | +0.155 and +0.039 ns | +0.604 and +0.044 ns |

The held rate, the warm path's gear and its time-outs added about 1,600 generic cells. With the latch inputs' `-max` delay at 0.990 ns (Clocking), the CI run at e8351f7 gave the capture paths +0.301 and +0.726 ns of setup and hold at ss and +0.476 and +0.746 ns at ff, the hop paths +0.171 and +0.040 ns at ss and +1.189 and +0.044 ns at ff, and the whole logic +0.171 and +0.040 ns and +0.476 and +0.044 ns (bench `flow`, 17,288 cells). The clock trees' latencies were not read from that run.

ck[3] clocks only slice 0's capture flop, on its capture branch. The worst setup and hold paths at both corners are the retiming hops.

## Training

The sequencer walks OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE and ACTIVE on a cold start. BIAS_SETTLE raises `en_afe`, waits for `cm_valid` and for the front end's wake-up, and raises `en_clk` at least two words after `en_afe`. CDR_LOCK steps the phase code one step a word on the Mueller-Muller detector's sign. The detector takes its decisions from the ADC codes' own signs, ahead of the FFE. TRAIN runs the LMS against a local PRBS7 reference, which seeds itself from seven decisions and verifies over 32 more, and DECISION_DIRECTED runs it on the decisions. The LMS holds the main tap and adapts the other three only on samples that are decided wrongly or lie within the main tap's weight of the threshold (Adaptation). CENTRE then centres the lock on the eye before payload (Lock centring), and ACTIVE raises `rx_valid`. In CENTRE and ACTIVE the loop's slow gear sums the detector over words and steps once the sum passes a limit, and an integral path follows the far end's frequency offset (Phase loop). ACTIVE is left only on loss of lock judged from the equaliser output and the detector, so payload after training keeps the lane up. With `link_en` low the lane freezes the loops, holds the taps and the phase code and enters IDLE, where the code keeps turning at a rate measured in ACTIVE (Held rate). Idle exit goes through BIAS_SETTLE, CDR_LOCK and DECISION_DIRECTED with the held codes and the held centre, and falls back once to cold training on a time-out of its own.

The plots show both from the model at tt, drawn by `make plots`:

- `doc/plots/training_cold_start.png`: training from cold start, with the 581 us common-mode wait cut out of the time axis;
- `doc/plots/training_idle_exit.png`: training from idle exit with held codes after 20 us in IDLE with the far end 100 ppm off.

### Register map

The register block sits in the word-clock domain (62.5 MHz). An access is one `word_clk` cycle with `reg_en` high, a write when `reg_we` is also high, and `reg_rdata` holds the read value from the following cycle until the next access. Unused bits read as zero and ignore writes, and an address that is not listed reads as zero.

Times and lengths are counted in words of 16 ns. Taps are 6-bit two's complement. Phase codes are 0 to 127 at 32 steps per UI, and a larger code samples later.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 0 | RW | PRBS test mode: the checker counts errors only while set |
| | | 1 | 0 | W | Restart: sequencer to OFF, clears the time-out flag and the wait for `link_en` low, then starts cold if `link_en` is high. Reads as 0 |
| | | 2 | 0 | RW | Phase override enable |
| | | 3 | 0 | RW | Tap override enable |
| | | 4 | 0 | W | Clear the error counter. Reads as 0 |
| 0x01 | STATUS | 2:0 | 0 | R | Sequencer state: OFF 0, BIAS_SETTLE 1, CDR_LOCK 2, TRAIN 3, DECISION_DIRECTED 4, ACTIVE 5, IDLE 6, CENTRE 7 |
| | | 3 | 0 | R, W1C | Time-out: a time-out ended training on the cold path. Sticky, cleared by writing 1 or by a restart |
| | | 4 | 0 | R | Phase loop locked: four reversals of the detector's sign, or words whose sum equals the offset, without a run of 16 words of one sign |
| | | 5 | 0 | R | PRBS7 checker locked |
| | | 6 | 0 | R | Quiet line in the current word |
| | | 7 | 0 | R | On the idle-exit path with the fallback to cold training still unused |
| 0x02 | TAP_PRE | 5:0 | 0 | RW | Override value of the pre-cursor tap |
| | | 13:8 | 0 | R | Applied pre-cursor tap |
| 0x03 | TAP_MAIN | 5:0 | 24 | RW | Override value of the main tap |
| | | 13:8 | 24 | R | Applied main tap |
| 0x04 | TAP_POST1 | 5:0 | 0 | RW | Override value of the first post-cursor tap |
| | | 13:8 | 0 | R | Applied first post-cursor tap |
| 0x05 | TAP_POST2 | 5:0 | 0 | RW | Override value of the second post-cursor tap |
| | | 13:8 | 0 | R | Applied second post-cursor tap |
| 0x06 | PHASE | 6:0 | 0 | RW | Phase override target |
| | | 14:8 | 0 | R | Applied phase code of the I interpolator |
| 0x07 | LMS_STEP | 5:0 | 10 | RW | A tap steps by one LSB once its sign products, summed over the words since its last step, pass this count times 2^n (bits 10:8). TRAIN and DECISION_DIRECTED |
| | | 10:8 | 0 | RW | n of the limit above |
| 0x08 | LMS_TARGET | 9:0 | 80 | RW | An equaliser output below half of this, in units of the equaliser sum, is small (QUIET bits 10:8) |
| 0x09 | INITIAL_TAP | 5:0 | 24 | RW | Main tap, held. The other taps start at 0 on a cold start |
| 0x0A | LOOP_GAIN | 3:0 | 6 | RW | AGREE_WORDS: agreeing words of the detector before one step on the idle-exit path and in TRAIN and DECISION_DIRECTED. In CENTRE and ACTIVE a step comes when the detector's summed word errors pass 8 times this, or this alone while the centring moves the lock |
| | | 7:4 | 4 | RW | Integral gain outside ACTIVE, in 1/1024 step per word per word |
| | | 15:8 | 64 | RW | STUCK_WORDS: words of one detector sign that mean loss of lock. In ACTIVE an eighth as many slewing steps of one direction, each passing the limit within four words of the last step's hold |
| 0x0B | BIAS_LENGTH | 7:0 | 5 | RW | Words in BIAS_SETTLE on a cold start before the sampling clocks start, once `cm_valid` is high. Values below 2 act as 2 |
| | | 15:8 | 3 | RW | Words in BIAS_SETTLE on the idle-exit path, which covers the front end's measured wake-up of 34.5 to 36.5 ns. Values below 2 act as 2 |
| 0x0C | TIMEOUT_BIAS | 15:0 | 65535 | RW | Time-out of BIAS_SETTLE, which covers the wait for `cm_valid` on a cold start |
| 0x0D | TIMEOUT_CDR | 15:0 | 128 | RW | Time-out of CDR_LOCK on the cold path |
| 0x0E | TIMEOUT_TRAIN | 15:0 | 512 | RW | Time-out of TRAIN |
| 0x0F | TIMEOUT_DD | 15:0 | 128 | RW | Time-out of DECISION_DIRECTED on the cold path |
| 0x10 | QUIET | 5:0 | 4 | RW | A word with fewer decision transitions than this is quiet |
| | | 10:8 | 1 | RW | A word is good when at most this many of its samples 0, 5, 10 .. 30 have an equaliser output below half the target |
| 0x11 | ERRORS | 15:0 | 0 | R | Checker errors in PRBS test mode, saturating |
| 0x12 | LOCK_WORDS | 7:0 | 32 | RW | Error-free words against the PRBS7 reference that end TRAIN |
| | | 15:8 | 8 | RW | Good words in a row that end DECISION_DIRECTED |
| 0x13 | LOSS | 7:0 | 16 | RW | Words in ACTIVE that are not good, in a row, that mean loss of lock |
| 0x14 | RATE | 15:0 | 0 | R | Integral rate of the phase loop in 1/1024 step per word, two's complement |
| 0x15 | TRACK_GAIN | 3:0 | 1 | RW | Integral gain in ACTIVE, a step of the slow gear at a time, and on the idle-exit path. In CENTRE the integral takes LOOP_GAIN's integral gain at each step of the slow gear |
| 0x16 | LOCK_OFFSET | 7:0 | 5 | RW | Detector sum, two's complement, from which the lock centring starts, and at which the loop settles with the centring off. Taken in OFF and on a restart through CENTRE. A positive value locks earlier than h(-1) = h(+1) |
| 0x17 | LMS_ACTIVE | 5:0 | 16 | RW | LMS_STEP's count in ACTIVE |
| | | 10:8 | 2 | RW | LMS_STEP's n in ACTIVE |
| 0x18 | CENTRE | 0 | 1 | RW | Lock centring on |
| | | 1 | 0 | W | Writing 1 starts the centring again from LOCK_OFFSET, in CENTRE, and takes the lane from ACTIVE to CENTRE |
| | | 2 | 0 | R | Centring ended, the centre holds |
| | | 7:4 | 2 | RW | First step either side of the centre, in detector units, at most 11 |
| | | 10:8 | 4 | RW | 2^(n + 3) words a side, the first quarter of them not measured, n at most 6 |
| | | 15:12 | 4 | RW | Turns before the centre holds |
| 0x19 | CENTRE_HYST | 7:0 | 8 | RW | Difference of the two sides' summed code magnitudes (limited to 2 a code) below which they count as equal |
| 0x1A | CENTRE_OFFSET | 7:0 | 5 | R | Centre, two's complement, in detector units; the detector applies it once the centring has ended |
| 0x1B | TIMEOUT_WARM | 7:0 | 40 | RW | Time-out of CDR_LOCK on the idle-exit path |
| | | 15:8 | 12 | RW | Time-out of DECISION_DIRECTED on the idle-exit path |
| 0x1C | HELD_RATE | 10:0 | 0 | R | Rate that turns the code through IDLE, in 1/1024 step per word, two's complement |
| | | 15:13 | 0 | R | Span it was measured over: 0 none (the filtered integral), 1 to 4 for 128, 256, 512 and 1,024 words |

#### Adaptation

The 3-bit quantiser sets what the equaliser can do. Sign-sign LMS against a fixed target had several fixed points on the model, and which one a training reached depended on its noise seed and the part's comparator offsets, so that at ss the worst of 30 parts trained as themselves kept 0.012 UI (design review, F1). The least-error end point is no better. It cancels a post-cursor of under half a code step (about 40 mV at tt) with corrections of a whole code, which misdecide samples near the threshold, and at tt every part trained by sign-error LMS ended near [0, 20, -4, 0], where the worst part keeps 0.275 UI even with its lock at its own bathtub centre. With taps that decide like the codes' signs, such as [0, 24, 0, 0], the same parts keep 0.455, 0.317 and 0.403 UI at tt, ss and ff (Design failures, Logic, and the note LMS map and lock centring).

The LMS therefore adapts only where a decision is at risk. A sample counts when its decision differs from the expected bit (the reference in TRAIN, the decision afterwards) or when its equaliser output lies within the main tap's weight of zero. Each counted sample pushes its a y up, so its error sign is -a, and the pre- and post-cursor taps take the sign products of that error with the codes' signs. The main tap is held at INITIAL_TAP, because only the taps' ratios set the decisions. Each tap sums its products over the words since its last step and steps once the sum passes LMS_STEP's count times 2^n (LMS_ACTIVE in ACTIVE), so a steady bias always moves it and no dead zone is left to stall in. A tap that steps takes no further products for four words, until its new value has reached the registered correlations. On an eye that the codes' signs already decide with room to spare no sample counts, and the taps stay at the cold start, which the LMS map names as the good fixed point at every corner. On a channel whose raw eye is closed, the wrong decisions and small outputs move the taps until they are gone.

#### Phase loop

In CENTRE and ACTIVE the slow gear sums the detector's word errors and steps once the sum passes 8 times AGREE_WORDS (48), then waits five words, the loop's delay, before it sums again. The integral path changes by TRACK_GAIN at each such step, not on every word. The word sums carry the pattern's own spread (about 4.4 units rms at the lock at tt), so the earlier gear, which stepped on six agreeing signs, dithered over three to four codes. The median and the mean of the word sums also differ at some locks, so one sign can last longer than STUCK_WORDS while the loop holds. Loss of lock in this gear is therefore a run of STUCK_WORDS/8 steps of one direction, each passing the limit within four words of the last step's hold, which a loop that slews produces and a loop that works off a rate error does not.

#### Lock centring

The Mueller-Muller zero (h(-1) = h(+1) on the unequalised pulse) lies 40 to 100 ps after the centre of the bathtub on the model, and where the loop locks for a given detector offset moves with the corner and with each part's comparator offsets, so no fixed offset centres the lock everywhere. The parts' own bathtub centres, on the other hand, lie within 8 ps of each other at each corner. The loop settles where the detector's word sum equals an offset, and the logic finds that offset in CENTRE, after DECISION_DIRECTED on the cold path and before payload. It moves the offset a step to each side of a centre in turn, 128 words a side, and compares the two sides' sums of code magnitude over the last 96 words of each. The magnitude is (|2c - 7| - 1) / 2 limited to 2, so codes 0 and 7 count as codes 1 and 6 do, because on the model the outermost comparators' offsets moved the balance of the full magnitude by up to 35 ps from a part's bathtub centre at ss, against 17 ps with the limit. The centre moves one unit towards the larger sum. Two sides that come out equal widen the step by one unit, up to 4 units more, because where the detector's gain is high a small offset barely moves the lock.

The centring ends after four turns (a reversal, or equal sides at the widest step). CENTRE then holds the centre for at least 192 words and until the loop no longer slews, and ACTIVE follows. After 8,192 words CENTRE goes on to ACTIVE with the centre as it stands. The loop runs its filtered gear in CENTRE as in ACTIVE, with a limit of AGREE_WORDS alone while the sides change, and its integral path takes LOOP_GAIN's integral gain at each step, so the far end's rate is learned before payload; the sides' steps either way cancel in it. The sum's zero and the sign's zero lie up to several codes apart, so a centre found on the old sign-counting gear was not the lock of ACTIVE's gear. LMS rests in CENTRE, where the lock visits the sides. The idle-exit path and the training after a fallback keep the centre and skip CENTRE. A restart through CENTRE in ACTIVE takes the lane back to CENTRE from LOCK_OFFSET, with `rx_valid` low until ACTIVE returns.

Payload never meets the centring's sides, which with a first step of 2 units and sides of 128 words come to 1,500 to 5,300 words of CENTRE on the model. Bench `model` prints the margin at the sides' outermost locks in CENTRE apart, as `timing_margin_centre_state_ui`.

#### Overrides

A tap override applies its four values at once while CONTROL bit 3 is set. The adaptation stops meanwhile and continues from its own taps on release.

A phase override is a target. The applied code moves one step per word the short way round to it, so the interpolator lines never change by more than one line a word. The phase loop holds its own code through the override, and on release the applied code walks back to that code, again one step per word, before the loop moves again.

#### Sequencer

The cold path is OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, CENTRE, ACTIVE. A time-out on it sets the time-out flag and returns to OFF, where the lane waits for `link_en` low or a restart. The cold CDR_LOCK steps the code every word on the detector's sign.

With `link_en` low in ACTIVE, the adaptation and the loop freeze for one word, in which the loop's integral takes the held rate (Held rate). IDLE then drops `en_clk` and one word later `en_afe`. The taps are held and the phase code keeps turning at the held rate. A word whose codes repeat every four samples comes from slices that are not clocked and counts as quiet, so the stale words after `en_clk` rises move nothing.

With `link_en` high again the lane goes through BIAS_SETTLE, CDR_LOCK with the held codes and DECISION_DIRECTED to ACTIVE. On this path CDR_LOCK steps every word only until the detector's sign first turns. The detector sees a step four words late, so by then the code has passed the lock by about four steps, and it takes three of them back at once and goes on in the slow gear. A fast gear that kept stepping every word would hunt over four codes, and the lock test's four reversals would come only every half period of that hunt. CDR_LOCK ends only after four words in a row with the loop locked and a good word, because half a UI from the lock the detector's sign flips at random and looks like lock. Those four words count towards DECISION_DIRECTED's run. While the loop is locked and two words in a row are bad (and not quiet) the code steps up one step a word, which carries it off that unstable zero. A single bad word is left alone, because at ff a good lock also gives one now and then. The path has its own time-outs (TIMEOUT_WARM), and a time-out on it falls back once to a cold CDR_LOCK and TRAIN with the initial taps and the centre it held, which skips CENTRE. ACTIVE is left for CDR_LOCK with the held taps on loss of lock (LOSS bad words in a row, or the detector stuck at one sign), and quiet words count towards neither.

The warm path takes these words when the held code is close to the lock:

| Step | Words | Why |
|---|---|---|
| `link_en` synchroniser and state register | 2 | two flops on `word_clk`, then the state |
| BIAS_SETTLE | 3 | `en_clk` 48 ns after `en_afe`, against a wake-up of 34.5 to 36.5 ns |
| Pipeline fill | 4 | the first sampled word reaches the detector, the words before it are quiet |
| Lock, four reversals of the detector's sign | 7 to 8 | at the lock the sign turns at random |
| Four locked words with a good eye | 4 | counted towards DECISION_DIRECTED |
| DECISION_DIRECTED | 4 | the rest of the 8 good words in a row |
| In all, to the first word of ACTIVE | 24 to 25 words | 400 to 416 ns to error-free data at tt, ss and ff (bench `model`, CI run at cf6f1e9) |

The time-outs bound a failed exit. A fallback at the end of the warm CDR_LOCK and DECISION_DIRECTED comes 2 + 3 + 40 + 12 + 1 = 58 words after `link_en` rises, which leaves 67 words (1.07 us) of the 2 us training time to the cold path. After the model's forced fallback the cold path took 53 and 54 words, because the fallback keeps the lock centring's centre and the cold CDR_LOCK takes back its overshoot as the warm one does.

#### Held rate

The integral path wanders with its gain, and after a short training it can be far from the far end's frequency, so the rate held through IDLE is measured from the applied code itself. After 128 words of ACTIVE, a window compares the mean code over a 64-word block with that over a later block 128, 256, 512 and 1,024 words on. Each span gives a rate, a longer span replaces a shorter one, and a new window keeps running while the lane stays in ACTIVE. The lock centring has ended before ACTIVE, so no centre moves reach the window. At 100 ppm the code turns 0.1 step a word, or 104.9 in the rate's units, and in the CI run at cf6f1e9 the 1,024-word span gave 105 and 106 at the three corners, which left the code within 2 steps of the far end after 20 us of IDLE. The rate is read back in HELD_RATE with its span. Where ACTIVE ended before the first span (320 words), the held rate is the integral low-pass filtered over ACTIVE, which is no better than the integral itself. The warm path's checks then carry the exit, and a held code more than half a UI off can lock a bit early or late. Before the centring moved out of ACTIVE, a span that ended while the centring still moved its centre carried those moves as rate, and at ff a 512-word ACTIVE at -100 ppm came back one bit early (bench `model`, CI run at e8351f7).

## Model

The model (`figrix/model/`) takes its parameters from block simulations at the corner in the same bench run: the pulse response at the CTLE output at the lane's own levels with the track-and-holds clocked, the slice thresholds behind a clocked track-and-hold, the interpolator's code-to-phase curve with the clock buffers, the CTLE noise from `.noise`, and the front end's wake-up. It gives the peak-distortion eye, the eye over the lane's own bits by superposition, a statistical eye after the FFE and the 3-bit quantiser, and the bathtub at an estimated BER of 1e-12. The training times come from the real logic in Icarus running around the model. For the idle exit, bench `model` runs 20 us of IDLE after 1,472 words of ACTIVE (a whole window of the held rate and 256 words more), after 512 words at +100 ppm and at -100 ppm, and once with the far end quiet from the exit until the warm CDR_LOCK has timed out, which forces the fallback. Each run prints its time, the held code against the far end at the exit in steps (`idle_exit_phase_error_steps`) and the bits by which the lock after the exit lies from the lock before the idle (`idle_exit_slip_bits`), both taken from the applied code less the far end's drift at its offset.

The timing margin belongs to a part, and each part trains itself. A part is the measured thresholds plus one offset for each comparator of each slice, drawn from a fixed seed at 12.6 mV rms, the threshold bench's spread at ss about each comparator's own mean. Sample n is quantised by slice n mod 4, and the FFE's neighbours come from the other slices. Bench `model` draws 30 parts at each corner, and part i runs the real logic around a front-end model with its own 28 thresholds and its own noise seed i + 1 from a cold start through the lock centring to 512 words of ACTIVE, with the far end at the receiver's frequency. The nominal part, without offsets, runs the same way with seed 1. The parts train on a fixed pool of four worker processes, one run folder each. Each part's bathtub is the average of the BER over the tap sets that it held in those 512 words, each weighted by its words, around the mean phase of the codes it applied, with its own dither in the bounded jitter. `timing_margin_ui` is the worst part and `timing_margin_nominal_ui` the nominal part, beside the median, the count below 0.25 UI, the parts that left ACTIVE (counted with a margin of 0) and the worst part's taps, lock and dither. Each margin is twice the smaller distance from the lock to a bathtub edge. The bench also prints `trainings_off_fixed_point`, the trainings whose taps ended away from the good fixed point that the LMS map names at the corner's nominal lock, and the margins at the lock centring's sides (Lock centring). The harness draws each sample's jitter and noise from its sample number and the run's seed, so a change in the number of words before ACTIVE does not redraw the noise of every later sample. Bench `model_nominal` runs the block measurements and the nominal part alone, and the planted CTLE fault is aimed at its `nominal_timing_margin` row. The lane and idle benches form no bathtub, and their model runs only the training they use. `make seeds` trains the nominal and the worst part with seeds 1 to 20 at each corner (note Training seeds), and `make measured-parts` forms the margin at ss for each of the threshold bench's 30 measured parts (Measured parts).

`doc/plots/bathtub.png` shows the bathtub at each corner, and `doc/plots/lane_eye_tt.png` the CTLE output over the lane's compared bits at tt, transistors against the model's superposition.

These are the noise and jitter terms that the model assumes, as its benches print them:

| Term | Value at ss | Source |
|---|---|---|
| CTLE output noise | 0.74 mV rms | measured, `.noise` of the CTLE with channel, pads and one track-and-hold in track, 1 MHz to 20 GHz |
| Comparator noise | 1.50 mV rms | assumed from the architecture's voltage budget, because ngspice's transient devices are silent |
| kT/C | 0.23 mV rms | calculated for the 210 fF hold capacitors at the corner's temperature |
| Pedestal | -0.26 mV | measured, inside the measured thresholds |
| Kickback | -13.5 mV | measured, inside the measured thresholds |
| Threshold error, systematic | 22.5 mV | measured behind the clocked track-and-hold |
| Threshold offsets, mismatch | 12.6 mV rms | measured, the threshold bench's spread at ss about each comparator's own mean on the extracted slice, drawn once for each comparator and slice of 30 parts, not added as noise |
| Random jitter | 1.5 ps rms | assumed from the architecture's timing budget |
| Interpolator quantisation | 15.6 ps pp | one step of 32 per UI |
| Loop dither | 15.6 ps pp | measured, peak-to-peak applied code of the nominal part in ACTIVE after the lock centring on this corner's model; each drawn part carries its own |
| Interpolator nonlinearity | 15 ps pp | assumed from the architecture's budget (0.8 ps measured at three codes) |
| Slice skew | 2.1 ps pp | measured |
| Duty-cycle error | 11.0 ps | measured, reaches the slices as the skew of ck[2], not added again |
| Far-end frequency offset | 100 ppm | assumed, followed by the loop's integral path |

The noise in the eye sums to 1.69 mV rms, and the bounded jitter of the nominal part to 48.3 ps peak to peak. These figures are from bench `model` at ss at e3d365d (run by `make seeds`), with the extracted slice.

### Run time of the block measurements

The block measurements run seven ngspice decks at each corner, two at a time, and bench `model` prints each deck's CPU time and their sum, `model_cpu_s`, which the design review holds to 180 s under CI's load. The pads use the kit's ESD diode models, the phase deck starts its clocks high and finds its operating point by source stepping, the threshold search covers 75 mV either side of each ideal threshold in five steps after one settling period, and the pulse, slice and noise decks run with device bypass. The note Run time of the model's block measurements gives each cut with the figures it moved.

## Lane bench

The lane bench (`benches/lane.py`, bench `lane`) first runs the model's block measurements and the model at its corner, then lets the real logic train on the model from a cold start with the far end at the receiver's own frequency. The transistor lane then runs with the taps and the interpolator code that the logic found. It launches a 12-bit PRBS7 preamble and 127 compared bits through the bench transmitter, the channel, the pads and `rx_afe`. Each slice's latch outputs are read at its capture edge and replayed through the logic in Icarus, and the decisions are compared with the transmitted bits. The model's eye over the same bits at the same sampling instants is compared with the transistors' eye at the CTLE output.

The lane decks run at reltol=1e-3 with a 12 ps largest step. The characterising run `lane_tolerance` (`signoff sim benches/characterise.toml lane_tolerance --corner tt`, part of `make characterise`) simulates 40 bits of the lane deck at tt with the code that the logic found on the model, at these settings and at reltol=1e-4. On the design as it stands it gave ck[3:0] edges within 0.69 ps and every sampled CTLE value within 0.82 mV, with the same decisions in all 8 rows after the first bits arrive, at 166 CPU-s against 310. At a 20 ps step the sampled values moved by 2.8 mV, above the 2 mV that the lane may move (Design failures, Measurements and lane bench).

## Idle bench

The idle bench (`benches/idle.py`, bench `idle`) measures the front end in IDLE at every corner, with `en_afe` and `en_clk` low, the codes held and the bench's I and Q clocks running, and gives the supply current of each block group. At tt it also runs the model, lets the real logic train on it and enter IDLE with the far end 100 ppm off, and takes the taps and the interpolator code that the logic holds. The transistor lane then starts in IDLE with those codes, raises `en_afe`, raises `en_clk` as many words later as the logic's own idle exit did (three words, 48 ns), and compares PRBS7 from then on through the logic's FFE. It prints the time from `en_afe` to the first of 127 error-free bits beside the model's `idle_exit_training_ns`. On transistors the codes stay held, so the phase loop's re-lock and the eye checks that the model's figure contains are not simulated, and the held code is not turned through IDLE. In the CI run at cf6f1e9, with the held interpolator code 45 and taps 0, 23, -2, -1, the front end was awake when `en_clk` rose 48 ns after `en_afe`, and the first error-free bit came 1.3 ns after it (49.3 ns from `en_afe`, 155 bits compared and 255 simulated), against 416 ns on the model.

## Logic flow

`flow/run_flow.py` takes `rx_logic` through the kit's stock OpenROAD flow on sky130hd with `flow/config.mk` and the constraints `flow/constraints.sdc`, and bench `flow` reads slack, violations, derate, cells and the flow's time from its reports. The flow repairs timing at the slow and the fast Liberty corner, and each corner is then timed alone after the routed nets are extracted with the platform's rules. The constraints give ck[3:0] and ck_capture[3:0] at 2 ns with their quarter-period phases, `word_clk` as a clock generated on a kit buffer after the divider, the register port and the word outputs against `word_clk`, the latch inputs' `-max` and `-min` delays (Clocking), a false path from `rst_n`, `link_en` and `cm_valid`, and the hold register's multicycle path into the word register. `run_flow.py` refuses to run when a latch input lacks either delay.

Global routing takes 30 % of met1's tracks, antenna repair keeps a margin of 20 % below the antenna ratio, and detailed routing takes its pin access from global routing, so that detailed routing needs no more than one round of antenna repair. In CI the flow runs on three quarters of the cores beside the other benches (`FLOW_CORES`, six on this machine).

In the CI run at cf6f1e9 the flow took 12.2 minutes on 6 cores. It started about 3 minutes into the lane configuration's run and shared the machine with the other benches through placement:

| Stage | Wall time | CPU time |
|---|---|---|
| Synthesis | 46 s | 44 s |
| Floorplan | 8 s | 8 s |
| Placement | 206 s | 638 s |
| Clock tree and repair | 16 s | 31 s |
| Global routing, repair and antennas | 70 s | 349 s |
| Detailed routing and one antenna repair | 333 s | 1,625 s |
| Fill and final report | 32 s | 46 s |
| Corner timing | 13 s | 25 s |
| Total | 711 s | 2,741 s |

Detailed routing sets the flow's time. With the LMS's registered correlations and the filtered gear (19,875 cells), `make flow` at 5c8ca38 left 2 nets that break the antenna rule and took 16.3 minutes on 5 cores beside other benches. An earlier run left 4 nets that break the antenna rule after its one repair round, and the CI run at e8351f7, with the latch inputs' new `-max` delay, left none; no row of the specification judges them. That run took 22.1 minutes, beside a release run of the whole configuration on the same machine. The flow took 27.8 minutes on 6 cores at 7870c0c, in a run in which the other benches took two to three times the CPU time they took here, so the two flow times do not compare.

## Tools and set-up

The kit (sky130A under `PDK_ROOT`), ngspice, xschem, Magic, Icarus Verilog, Verilator and Yosys must be on the machine, with the kit's KLayout Python (`PYTHON_EXE`) for the layout picture, as must `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all set-up and work on a fresh machine. Each makes the Python environment (`.venv`, from `requirements.txt`), the netlists, the slice layout and the logic first.

```
make lane     # the lane at the typical corner, through signoff sim
make test     # pytest, then signoff run on every configuration in signoff/
```

CI runs `bash .ci/run`, which checks the system tools and calls `make test`. `signoff run` starts the benches in the order of the specification's rows, where the logic flow and the idle bench come last, so the Makefile gives it a job for every core (`-j`) and the flow three quarters of the cores (`FLOW_CORES`, at least two). `make test` prints the time at which each stage starts and ends.

On this machine (8 cores) a clean clone at commit f034fd8, with an empty HOME and `../shared` beside it, took 29.8 minutes and ended with exit 0:

| Stage | Minutes | Longest parts |
|---|---|---|
| Set-up: Python environment, netlists, slice layout, logic lint and synthesis | 0.7 | |
| pytest, 894 cases | 4.9 | the RTL tests in Icarus |
| Lane configuration, specification rows | 21.7 | the logic flow, 18.5 minutes on 6 cores; bench `model`'s 31 self-trained parts, 6.4, 5.4 and 4.8 minutes at tt, ss and ff on four processes each |
| Lane configuration, planted faults | 1.1 | the CTLE fault's `model_nominal` at three corners |
| Slice configuration | 1.4 | |
| Total | 29.8 | |

At f034fd8 the lane's configuration gave SIGNOFF OPEN (spec 22 of 23, with the slice's device stress open; goals 23 of 23; faults 3 of 3), and the slice's configuration SIGNOFF PASS. Its flow gave setup and hold slack of +0.154 and +0.039 ns at slow and +0.476 and +0.044 ns at fast, 0 route violations and 2 antenna violations. The commits since 11c9d64 change documents only. The same run took 32.4 minutes at 3cac2e4 and 24.9 minutes at 11c9d64 with the same verdicts, 26.8 minutes at 0a6b2e4, and 20.0 minutes at cf6f1e9, before the parts trained themselves. The runs at 11c9d64, 3cac2e4 and f034fd8 built the same code and took 24.9 to 32.4 minutes; the cause of that spread was not examined.

The same steps took 46.2 minutes at 7870c0c, in a run in which every bench took two to three times the CPU time it took at cf6f1e9, so those times do not compare. The first minutes go to the lane corners, the threshold bench's 30 samples, the resolve and return-loss decks, the model at three corners and the logic bench, which come first in the row order. The CPU budgets of the lane, the model's block measurements and the logic benches were judged at CI's load at f034fd8: 301, 49 and 237 CPU-s at worst against 900, 180 and 300. A machine with 2 cores should take about three to four times as long, close to CI's cut-off of 120 minutes; that was not timed.

The release bars (`signoff run --release`, in which nothing may stay open) were run on a clean clone at e8351f7, beside that commit's CI run. The slice's configuration gave SIGNOFF PASS. The lane's configuration gave SIGNOFF FAIL on exactly the items of `signoff/pending` that it judges: the timing margin at ss, the CTLE fault that judges it, the slice's device stress and the short idle exit at -100 ppm.

Other targets run benches for the designer and are not part of CI: `make benches` runs the block benches at every corner and tabulates their figures, `make characterise` the lane's tolerance run and the full interpolator sweep, `make wakeup` the front-end wake-up and common-mode step benches, `make crossed` the blocks at the crossed corners, `make measured-parts` the model's timing margin at ss for each part that the threshold bench measures (about 17 minutes on 2 cores), `make seeds` bench `model` at each corner and then its nominal and worst part trained with seeds 1 to 20 (note Training seeds), `make lms-map` the LMS map at each corner, `make flow` the logic flow alone on every core, `make idle` the idle bench at one corner (`CORNER=tt` by default), and `make plots` redraws the channel, training and bathtub plots and the picture of the slice layout.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/slice_benches.rst`: the threshold and resolve benches behind the track-and-hold, against their earlier form.
- `doc/flash_slice_layout.rst`: the slice's floorplan, its matching, and its figures against the schematic.
- `doc/crossed_corners.rst`: the blocks at the crossings of the specification's ranges.
- `doc/model_runtime.rst`: the cuts in the model's block measurements and the figures they moved.
- `doc/measured_parts.rst`: the model's timing margin at ss for each of the threshold bench's 30 measured parts.
- `doc/lms_map.rst`: where the LMS and the lock centring settle on the model's statistical eye, for the earlier and the current adaptation.
- `doc/training_seeds.rst`: the nominal and the worst part trained with 20 noise seeds at each corner.
- `doc/integration_guide.rst`: the training sequence as an integrating chip team uses it, with enables, registers, the far end's duties and time-outs.
- `doc/datasheet.rst`: the lane for a buyer, with ports, operating conditions, every specification row at tt, ss and ff, the model's budget and the plots.
