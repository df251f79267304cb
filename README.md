# Figrix

Figrix is the receive half of a 2 GBd NRZ serial port on SKY130 at 1.8 V, for a network switch or retimer chip. It is a baud-rate ADC receiver: one CTLE stage drives four time-interleaved 3-bit flash slices, and equalisation and timing recovery are digital. The logic keeps its trained FFE taps and phase code through idle, so a port comes back quickly instead of re-adapting analog loops.

```
bench TX -> channel -> rx_pad -> rx_termination -> rx_ctle -+-> rx_track_hold[0..3] -> flash_slice[0..3] -> rx_datapath
 PRBS7      RLGC        ESD      100 ohm diff.              |        ^ ck[k-1], ck[k]      ^ comparator clock
 1.0 Vppd   14 dB@1GHz                                      |  clock_buffer[I,Q] <- phase_interpolator[I,Q] <- bench I/Q 500 MHz
```

## Results

All figures are from the schematic (no layout is drawn yet), and none comes from the model yet. The rows marked signoff run are from `signoff run signoff/figrix.toml` on a clean clone (the lane at ff had not finished when this table was written), the block figures from `make benches`, and the coupling-capacitor figure from a development run of the lane bench at tt (`benches/dev/lane_dev.py`) on the same blocks.

| Row or figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors, 127 compared bits | 0 | 0 | 0 | | signoff run, bench `lane` |
| Front-end energy | 25 pJ/bit at tt | 11.0 pJ/bit | | | signoff run, bench `lane` |
| Coupling-capacitor voltage at the first bit | 5 mV max | 0.0 mV | | | lane bench, development run |
| Differential return loss to 1 GHz | 12 dB min | 27.6 dB | 20.7 dB | 21.4 dB | signoff run, bench `return_loss` |
| Comparator resolve, 20 mV beyond threshold | 600 ps max | 366 ps | 449 ps | 318 ps | signoff run, bench `resolve` |
| Threshold error, 30 mismatch samples | 43 mV max | | 35.5 mV | | signoff run, bench `thresholds` |
| Slice devices | 150 max | 145 | | | `tests/test_slice_devices.py` |
| CTLE DC gain and peaking at 1 GHz | about 0.6, 8 dB | 0.60, 8.1 dB | 0.67, 8.5 dB | 0.55, 7.2 dB | make benches, `ctle` |
| CTLE output common mode against ladder centre | 30 mV | 4.5 mV | 2.7 mV | 4.4 mV | make benches, `ctle` |
| Track pulse and gap to neighbour | gap 30 ps min | 433 ps, 66 ps | 419 ps, 80 ps | 449 ps, 50 ps | make benches, `track_hold` |
| Worst 1.8 V device voltage, biased and unbiased | 1.95 V | 1.94 V, 1.86 V | 1.85 V, 1.78 V | 2.02 V, 1.94 V | make benches, `track_hold` |
| Interpolator step, INL, monotonic | | 11.4 to 16.9 ps, 5.8 ps, yes | | | make benches, `pi_phase` |
| Shortest clock pulse across quadrant boundaries | 0.40 of the period | 0.48 | | | make benches, `pi_boundary` |
| Logic cells, generic after Yosys synthesis | | 13,262 | | | `make rtl` |


Rows of the specification that are not met yet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Blocks

Every analog block is a leaf xschem schematic in `xschem/`, with the reason for each size beside the device. The build writes their netlists to `build/xschem/`. `spice/rx_afe.spice` places them with the ports below. The channel model is `channel/channel.spice`, and the logic is SystemVerilog in `rtl/`.

| Block | Count | Function |
|---|---|---|
| `rx_pad` | 2 | ESD diode pair, about 60 fF at 1.1 V |
| `rx_termination` | 1 | 50 ohm per side of `res_high_po` segments to a centre tap held at 1.1 V |
| `rx_ctle` | 1 | Source-degenerated NMOS pair with common-mode feedback to the ladder centre, and the lane's bias master (`vbn`) |
| `rx_track_hold` | 4 | Bootstrapped switches onto MIM hold capacitors, own track pulse from ck[k-1] and ck[k], comparator clock for its slice |
| `flash_slice` | 4 | Ladder, seven `strongarm` comparators and seven `sr_latch`, 145 devices |
| `phase_interpolator` | 2 | Current-mode interpolator, Gray quadrant and 31-line thermometer weight |
| `clock_buffer` | 2 | CML to CMOS with duty-cycle correction, two of the four phases each |
| `rx_datapath` | 1 | Capture and retiming, thermometer decoding, deserialisation, 4-tap FFE, PRBS7 checker |

### Ports of `rx_afe`

| Port | Dir | Description |
|---|---|---|
| `rxp`, `rxn` | in | Line inputs at the pad |
| `vdd`, `vss` | supply | 1.8 V +-5 % |
| `ibias` | in | 20 uA from the chip's bias block, into the lane |
| `refp`, `refn` | in | Ladder references, 1.4 V and 1.0 V |
| `cki_p`, `cki_n`, `ckq_p`, `ckq_n` | in | 500 MHz phases 0, 180, 90 and 270 degrees |
| `pi_quad_i0..1`, `pi_weight_i0..30`, `pi_quad_q0..1`, `pi_weight_q0..30` | in | Interpolator codes (Gray quadrant, thermometer weight) |
| `en_afe`, `en_clk` | in | Bias enable for CTLE and track-and-holds, and the sampling-clock gate |
| `d0_0..d0_6` .. `d3_0..d3_6` | out | Latched thermometer outputs of slices 0 to 3 |
| `ck0..ck3` | out | Buffered sampling phases for the logic |

## Lane bench

The lane bench (`benches/lane.py`, bench `lane` of `signoff/figrix.toml`) measures the blocks of the corner, chooses the interpolator code and the FFE taps by a first-cut calculation, and then simulates the whole transistor deck. It launches a 33-bit PRBS7 preamble and 127 compared bits through the bench transmitter, the channel, the pads and `rx_afe`. Each slice's latch outputs are read at its capture edge and replayed through the logic in Icarus, and the decisions are compared with the transmitted bits.

The lane simulates 166 bits (about 87 ns). It took 71 CPU-minutes at tt and 55 at ss in the sign-off run, far above the 6 CPU-minute budget, mostly in the two interpolators and the four slices.

The first-cut calculation reads the CTLE output's pulse response for a one-UI pulse, picks the sampling phase and the 6-bit FFE taps that give the widest peak-distortion eye after a least-squares FFE, and finds the interpolator code from two short clock runs. The taps and code found by the logic on the model replace it once the model and the adaptation are built.

## Tools and set-up

The kit (sky130A under `PDK_ROOT`), ngspice, xschem, Icarus Verilog, Verilator and Yosys must be on the machine, as must `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Two commands do all set-up and work on a fresh machine. Each makes the Python environment (`.venv`, from `requirements.txt`), the netlists and the logic first.

```
make lane     # the lane at the typical corner, through signoff sim
make test     # pytest, the block benches, then signoff run on every configuration in signoff/
```

CI runs `bash .ci/run`, which checks the system tools and calls `make test`. `make benches` runs the block benches alone and holds them to the design review's own bounds, `make wakeup` runs the review-case benches (about 40 CPU-minutes), and `make plots` redraws the channel plot.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
