Design failures
===============

Each note is a first try that failed on the way to the current design, with its cause and the fix. They are grouped by block.

Channel and transmitter
-----------------------

- **Ladder too slow.** The first ladder carried all four skin and all four dielectric branches in every section, and 100 ns of channel took 149 CPU-s at a 2 ps step. The branches now take turns over four sections at four times their value, which cuts the cost by four and keeps the loss within 0.06 dB up to 2 GHz.
- **Low stopband.** Rotating one branch per section over six or seven sections put the ladder's stopband at 6 to 7 GHz and added 2.5 dB at 3 GHz. One skin and one dielectric branch now share each section, which halves the period.
- **No PWL files.** ngspice 45 refuses ``pwl file=``. The transmitter writes inline PWL sources.
- **Test gap.** The pulse-response test still passed with the coupling capacitor entered as 100 pF. A test of the 1 MHz loss and the coupling corner now catches it.

Front end
---------

- **False operating point in the bias path.** A ``res_xhigh_po`` in the ``vbn`` filter converged with 522 V on ``ibias``, because its voltage coefficient lets the current saturate. The filter uses ``res_high_po``.
- **ESD diode shunt.** In ngspice the kit's ``diode_pd2nw_05v5`` shows about 147 kohm to ground from its anode, whatever its area, and it pulled the centre tap to 0.84 V. The centre-tap divider was made stiffer (about 1 kohm source, 0.45 mA), so the tap moves less than 15 mV.
- **Tail in triode at ss.** With 0.17 V across the tail, the DC gain rose by 3 dB at ss. The pair was widened and the bias master raised to W/L = 8.
- **Output pole at 1.8 GHz.** The 468 ohm loads set the pole too low. 270 ohm loads put it at 3.1 GHz at tt and 2.55 GHz at ss, with more pair and bleed current to hold gain and common mode.
- **Charge sharing on vbn.** Switching 1.1 pF of tail gates onto ``vbn`` dipped it by 0.3 V and delayed turn-on by 30 ns, and ``vbn`` also biases the interpolators. The CTLE now has a local mirror switched by ``en``.
- **Unbounded search in a deck.** A ``while`` loop hung ngspice for 10 minutes. Every loop in a deck is bounded, and a miss stops the run with an error.

Track-and-hold
--------------

- **Floating bottom plate.** At the start of the track pulse the bootstrap charge pulled the free bottom plate to -0.3 V. The bottom plate is now released one gate after the pulse starts.
- **ck coupling into the switch gate.** A direct 5 V pull-down on ck drove the gate to -0.4 V on its falling edge, putting 2.2 V across the pass device. The pull-down is a cascode with a static gate, driven by an inverter on ck.
- **Slow 5 V pass device.** A 5 V device charged the switch gate too slowly. A 1.8 V device stays within rating, because the switch gate and the bootstrap top plate fall together.
- **Model fault.** A 5 V nfet of 4 um fingers stops ngspice at tt with a negative Pclm in BSIM4. It uses 8 um fingers.
- **Hold capacitor too small.** With 64 fF against about 60 fF of comparator gates, kickback moved the held signal by 46 mV and the pedestal was 15 mV. The hold capacitor is about 210 fF, with the switch, the bootstrap capacitor and the pass device scaled with it.
- **Stress cures that broke ss.** A larger capacitor on the track node brought the ff stress within 1.95 V, but at ss the pulse shrank to 273 ps and settling fell to 19.5 %. It was reverted, and the ff stress stays open.

Flash slice
-----------

- **Latch hysteresis.** The NAND latch's input capacitance depended on its state and gave the comparators +-40 mV of hysteresis. The set and reset inputs moved to the bottom of the NMOS stack and the latch PMOS shrank to 0.7 um, which leaves +-1.5 mV at tt.
- **Ladder too weak.** 1.35 kohm segments moved the thresholds by about 100 mV, through reference sag and tap kickback in common mode. The segments are 134 ohm.
- **Offset above plan.** 0.6 um2 input devices gave 15 mV of offset sigma, not 10 mV, and 2.4 um2 doubled the kickback. The inputs are 1.2 um2.

Interpolator and clock buffer
-----------------------------

- **Shorted tail nets.** A net name shared between the slew stage and the core shorted their tails. It was found in the waveforms and renamed.
- **Code changes on clock breakpoints.** Code steps that fell exactly on the bench clock's breakpoints stopped ngspice with a time step too small. The steps stay clear of them.
- **Slow duty-cycle correction.** The buffer's first coupling network settled with a 7 ns time constant. A 50 fF coupling capacitor and 35 kohm feedback settle within 10 ns.
- **Shared slot pairs.** One pair per slot gave steps of 10 to 28 ps. Each unit cell has its own I and Q pairs, with a second slew pole and currents symmetric about the middle cell, and INL is 6 ps at tt.

Logic
-----

- **FFE area.** 128 signed 6-by-4 multipliers came to 12,773 cells. The products of each tap with 1, 3, 5 and 7 are formed once per word and selected per sample, which gives 8,200 cells.
- **Detector size.** The first Mueller-Muller detector, with signed terms per sample, took 2,006 generic cells. Writing -c as (c xor 7) - 7 turns the word's sum into 2S - 448 over 64 three-bit values, which takes 1,240.
- **LMS size.** The first update took the exact magnitude of every equaliser output and ran two comparators on each sample, 4,583 cells. A ones'-complement magnitude, the small-output count on 7 samples and registering only the comparisons brought it to about 2,980.
- **Quiet far end moved the taps.** The word in which the far end goes quiet is not itself quiet, and its LMS steps moved the taps by one LSB. Each word's steps now land one word later and are dropped when that word is frozen.
- **Integral wander at 100 ppm.** With an integral gain of 4 in ACTIVE the held rate ranged from 48 to 108 against the true 102. ACTIVE now has its own gain of 1, which narrows it to about 70 to 100.
- **Code wrap in a behavioural testbench.** A testbench that took the sampling time from the code modulo 2 ns skipped or repeated four bits at every wrap between codes 127 and 0. The model's harness unwraps the code, as the real clocks move continuously.
- **Simulator limits.** Icarus rejects a variable index into the first dimension of a multi-dimensional packed array, constant bit selects inside ``always_comb`` and function output arguments. The logic uses unpacked arrays, continuous assigns in generate loops and return values instead.

Model harness
-------------

- **Reset at time zero.** ``rst_n`` started low in its declaration, so Icarus saw no falling edge, the word clock stayed stopped and 152 of 153 output bits of the first reset test were unknown. The testbenches now start ``rst_n`` high and lower it after the first clock edges, as a power-on reset does.
- **Batch off by one period.** Each word's thermometers first covered the eight periods after the word edge, so the next word's write landed before the last period's slices had taken their values and TRAIN timed out. The batch now covers the edge's own period and the seven after it.
- **Cost of the common-mode wait.** A cold start through the 581 us wait took 67 CPU-s, mostly Python reads and writes of wide signals every word. 32-bit integer signals brought it to 44 CPU-s.

Measurements and lane bench
---------------------------

- **wrdata headers.** The first reader split names on spaces, but ngspice pads each name to a fixed field that grows with ``numdgt``, and an expression name holds spaces. The reader takes the field width from the header and strips the names.
- **Time step.** ngspice takes the printing step of ``.tran`` as its largest step, so a 1 ps step made a 6 ns interpolator run take 40 CPU-s. The lane decks use a 10 to 20 ps step and let the truncation error set the rest, which moves edges by less than 1 ps, and KLU halves the time of the whole lane.
- **Negative pulse.** The phase choice searched around the largest sample of the pulse response, so an inverted response started the search at time zero. It now searches around the largest magnitude, and an inverted chain shows as inverted decisions, which the lane refuses.
- **Lane too slow for CI.** At reltol=1e-4 the lane took 71 CPU-minutes at tt. The characterising run ``lane_tolerance`` (``make characterise``) simulates 40 bits of the lane deck at both tolerances. At reltol=1e-3 it gave 299 CPU-s against 869, with the ck[3:0] edges within 2.12 ps, every sampled CTLE value within 1.84 mV and every latch decision unchanged, so the lane decks run at 1e-3.
- **Looser absolute tolerances.** vntol=1e-5 with abstol=1e-9 cut Newton's iterations from about nine a time point to six and the lane's CPU time by a further fifth, but moved the sampled CTLE values by 2.02 to 2.2 mV against reltol=1e-4, above the 2 mV that the lane may move. The lane keeps the default absolute tolerances. Gear integration and sine-wave bench clocks were slower or no faster.
