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
- **Reservoir on the NOR stack.** Moving the ck device to vdd's side with 140 fF on the stack node, and capacitors on the bootstrap gate, the track node and the previous phase, brought the worst device to 1.945 V at ff. The pulse at ss fell to 300 ps, settling rose to 2.6 %, and the slice thresholds behind the track-and-hold moved by 22 mV at ss. It was reverted.
- **Thresholds follow the pulse start.** Every change that started the track pulse a few ps later moved the threshold bench by 5 mV or more at ss. Faster NOR devices (a narrower ck PMOS, low-Vt devices on the pulse path) keep the start and brought the ff stress from 2.024 to 1.964 V and the ss settling from 2.05 to 1.14 %, still above 1.95 V. Slowing the ck edge to the clock buffer's own 45 ps moved the stress by only 10 mV.
- **Kickback on the floating hold capacitor.** Behind a clocked track-and-hold the seven signal gates drew their channel charge from the hold nodes when the comparator clock rose, lowered the held common mode by 105 to 155 mV and scaled every threshold by 1.2 to 1.4 (96 mV worst at ss over 30 samples). Two 25 fF capacitors from the rising comparator clock onto the hold nodes return that charge, and the ladder's unequal segments take out the remaining gain (38.75 mV worst over 30 samples at ss). The attempts are in the note Slice thresholds and device stress.
- **Overshoot that hid three more kicks.** At ff the track node rose to 1.964 V on the ck edge, because M13's gate charge flowed through its own channel onto the node. A poly resistor of about 1.5 kohm now slows M13's gate, so M13 turns off after M15 has taken the node. That exposed three smaller kicks between 1.947 and 1.956 V: M18's channel charge pulling ``track_1`` below vss, M12's overlap pulling ``track_s`` below vss, and M44's overlap lifting ``pgate`` above vdd. A half-size dummy on ``track_1``, a wider keeper M16, narrower M32 and M44, and a smaller C9 that wins back the pulse start at ss brought the worst device to 1.946 V at ff (schematic, ``signoff sim signoff/figrix.toml track_hold --corner ff``). Capacitors or dummies driven from inside the block failed, because every node in the block that falls on the ck edge falls after the kick's peak (H4 to H10 in the note Slice thresholds and device stress).
- **Switch gate pulled below vss at the ff crossing with high passives.** At ``ff_high_passives`` (ff, 1.89 V, -40 C, high passives) a fast CTLE step during the hold coupled through the switch's overlap onto its held gate, which fell to -60 mV against the cascode M38 and put 1.951 V across M37 from drain to gate. A cascode of four 8 um fingers cured it but loaded the bootstrapped gate and slowed the resolve at ss to 606 ps. A 16 um M39 left the gate where it was and kicked ``pull_p`` to 1.962 V at ff. Two 12 um fingers on M38 met every locked-corner row but took the resolve at ``ss_cold`` to 607.5 ps. None was kept, and the row stays open (Crossed corners, Track-and-hold stress at ff with high passives).
- **Bootstrap pull-down left running in idle.** In idle the four track-and-holds drew 1,065 uA at ss and 1,508 uA at ff (``signoff sim signoff/figrix.toml idle --corner C``, schematic). The enable stops the track pulse and the comparator clock, but not the inverters on ck that drive the sources of the switch-gate cascodes (M39 and M40, M51 and M52). We metered every supply connection of one track-and-hold in a copy of the ss idle deck. M40 and M52 carried 133 uA each and no other device more than 0.2 uA. In every low half of ck, M40 lifted ``pull_p`` to 1.6 V while M41, which ``prev_n`` holds on through idle, kept the switch gate low. The cascode M38 then passed about 107 uA from one to the other and raised the switch gate to 0.6 V, which is 53 uA on average. The other 80 uA charged ``pull_p``, with C10 and the cascode's source, and crossed the inverter on the ck edges. The half-open switches also let 2.9 uA a side flow from the CTLE outputs through the bottom-plate switches, and that current appears on the CTLE's supply (ss). With the bench clocks stopped, which left every sampling clock high, the same deck gave 0.14 uA for one track-and-hold. M55, a 16 um PMOS gated by ``en_n``, now supplies M40 and M52, so they have no supply while the block is disabled.

  .. list-table:: Idle current and track-and-hold figures without and with M55 (schematic, ``signoff sim signoff/figrix.toml BENCH --corner C``, ``thresholds`` with ``--samples 0``)
     :header-rows: 1
     :widths: 40 30 30

     * - Figure
       - Without M55
       - With M55
     * - Idle current of the four track-and-holds, ss and ff
       - 1,065 and 1,508 uA
       - 0.77 and 0.14 uA
     * - Idle current of the CTLE, ss and ff
       - 95.7 and 232.2 uA
       - 73.3 and 131.3 uA
     * - Idle current of the clock buffers, ss and ff
       - 838.6 and 971.0 uA
       - 810.6 and 943.3 uA
     * - Worst 1.8 V device, CTLE biased and unbiased, at tt, ss and ff
       - 1.869 and 1.864, 1.790 and 1.786, 1.946 and 1.945 V
       - 1.869 and 1.865, 1.790 and 1.787, 1.947 and 1.946 V
     * - Gap at tt, ss and ff
       - 102, 127.3 and 78.3 ps
       - 102.1, 127.4 and 78.3 ps
     * - Settling error at tt, ss and ff
       - 0.35, 1.32 and 0.36 %
       - 0.34, 1.30 and 0.35 %
     * - Tracking bandwidth at tt, ss and ff
       - 4.98, 3.06 and 7.87 GHz
       - 5.02, 3.09 and 7.92 GHz
     * - Resolve at ss
       - 585.2 ps
       - 583.7 ps
     * - Threshold error at ss, nominal devices
       - 8.75 mV
       - 8.75 mV

  The track pulse (397, 372 and 421 ps) and the slice stress (1.957, 1.847 and 2.065 V) did not move. Pedestals and kickback moved by 1.1 mV at most (the common-mode pedestal at ff), and the worst pedestal at ss changed sign (+2.39 to -2.38 mV). The cascode path still conducts in operation between the fall of ck and the rise of ``ckprev``, a quarter of every period, when ``prev_n`` turns M41 on while M40 holds ``pull_p`` high. That current was not measured.

Flash slice
-----------

- **Latch hysteresis.** The NAND latch's input capacitance depended on its state and gave the comparators +-40 mV of hysteresis. The set and reset inputs moved to the bottom of the NMOS stack and the latch PMOS shrank to 0.7 um, which leaves +-1.5 mV at tt.
- **Ladder too weak.** 1.35 kohm segments moved the thresholds by about 100 mV, through reference sag and tap kickback in common mode. The segments are 134 ohm.
- **Offset above plan.** 0.6 um2 input devices gave 15 mV of offset sigma, not 10 mV, and 2.4 um2 doubled the kickback. The inputs are 1.2 um2.
- **Unloaded latch outputs.** With nothing on the latch outputs, q rose to 2.11 V at ff. The track-and-hold bench now loads each latch output with the lane's 8 fF.
- **Latch stacked node below vss.** The SR latch's stacked node is pulled 0.2 V below vss when the comparator output falls, while the comparator outputs rise 0.12 V above vdd on the clock edge, so a 1.8 V device sees 2.1 V at ff. A latch with no stacked node, 5 V devices over the node and a slower comparator clock pull-up gave 1.97 to 2.31 V or cost the resolve row its margin at ss. It stays open. Later tries found two more kicks just below those two at ff, the reset creep of the losing output and an overshoot of the latch's ``qb``. A slice that removes all four (a late reset clock with an equaliser, neutralisers on each comparator and a push-pull latch with keepers) met the bound at 1.936 V (schematic, a copy of the ``track_hold`` deck at ff with that slice's netlist), but with 197 devices against the specification's 150 a slice, and every design within 150 devices missed it (S5 to S11 in the note Slice thresholds and device stress).
- **Resolve steps after a full-scale jump.** The first resolve deck behind the track-and-hold ran all seven searches first and the resolve steps afterwards, and what the hold capacitors kept of the previous sample made d0 decide 20 mV below its threshold. Each comparator's three decisions now follow its own search.
- **Search window too narrow.** A +-64 mV search clipped the outer thresholds behind the track-and-hold and printed an underestimate. The window is +-160 mV, and a threshold in the outermost bin suppresses the figure.

Flash slice layout
------------------

- **Two drops on one column.** The first capacitor row put the refn drop of the reference capacitor at x = 128.55 um, 0.05 um from comparator xc6's drop to t1, so t1 and refn were shorted and R0 vanished from the match (``signoff extract signoff/flash_slice.toml``). The capacitors now sit at a 28 um pitch chosen so that every fourth-metal drop is at least 2.3 um from every other one.
- **Devices off their places.** ``magic::gencell`` does not put the lower left corner of the cell at the box, so every transistor landed beside its wiring and the extraction shorted ckc to vdd and to three latch outputs (``signoff extract signoff/flash_slice.toml``). The script now reads where the instance landed and moves the cell's own origin onto the device centre.
- **Last run's cell painted over.** ``load`` read the previous run's ``flash_slice.mag`` from the output folder, so the wiring of the earlier capacitor places stayed in the cell and merged t1, t3 and t6 with the ends of the ladder (``signoff extract signoff/flash_slice.toml``). The script deletes the cells in its output folder before it starts.
- **Ring contacts and via pads.** Magic's full rules, run on the built cell by hand, found the tap rings' local interconnect too narrow around the contacts at the corners (li.5) and the third-metal pads of the ladder's via stacks under the minimum area (met3.6). The rings carry 0.33 um of local interconnect all round and a stack through third metal gets a 0.5 um pad.
- **Comparators stuck on one decision.** On the extracted slice no latch output changed where the resolve deck expects it, and comparator 0 decided high on every clock, so the resolve row measured nothing at tt, ss and ff (``signoff run signoff/flash_slice.toml``, DRC and LVS clean). The output tracks lay beside the internal nodes and the latch outputs of one side only, for instance 2.6 fF from outn to xl against 0.9 fF from outp to xr. Reordering the tracks so that each output has its counterpart's mirror as neighbour balanced those couplings and freed comparators 3 to 5 (``signoff sim signoff/flash_slice.toml resolve --corner tt``), but the clock still couples 1.66 fF into outp against 1.27 fF into outn, and comparators 0 to 2 still fail.
- **Unequal comparator halves.** Every internal net of the first tile ran on full-width third-metal tracks in three channels, so outp and outn, xl and xr and the clock's coupling into each output differed by up to 1.7 fF, and comparators repeated their previous decision (``signoff run signoff/flash_slice.toml``). The tile was redrawn mirror-symmetric with its internal nets on local interconnect, first and second metal, which brought the wiring from 1,297 to 671 fF and the two halves within 0.02 fF (``signoff extract signoff/flash_slice.toml``). The first symmetric tile still left xc6 stuck at tt, and xc5 and xc6 at ff, because the clock's via stack at the top of the PMOS row coupled 0.09 fF more into outn, whose crossing lay next to it. The gates of M10 and M11 are now contacted at the bottom of the row, and the difference is 0.015 fF.
- **Unequal input tracks.** With the upper vss strap 0.75 um from inn, inn carried 14.4 fF to vss against 9.2 fF on inp, so inp fell further at each clock edge and xc6 resolved in 601 ps at tt (``signoff run signoff/flash_slice.toml``). The strap now stays 2.3 um clear of inn, the figures are 10.3 and 9.2 fF, and xc6 resolves in 559 ps.
- **Resolve measured from the ladder tap.** With the halves matched, xc0 and xc6 still held one decision at ff and xc0 took 612 ps at ss (``signoff run signoff/flash_slice.toml``). The slice-alone bench stepped its input 20 mV either side of each ladder tap, while on the extracted slice the outer thresholds sit 9 to 21 mV beyond their taps of -300 and +300 mV (-315.6 and +319.4 mV at tt, -309.4 and +311.9 mV at ss, -319.4 and +320.6 mV at ff). A step of 20 mV beyond the tap was then 0 to 11 mV beyond the threshold. Removing the taps' wiring capacitance from a copy of the extracted netlist freed the outer comparators at ff, so we take the cause to be the kickback, which pulls the held inputs down further than the taps while the outer comparators' strongly driven input and reference devices sit in opposite halves. The bench now finds each comparator's threshold by a binary search and steps 20 mV either side of it, as the bench behind the track-and-hold already did. On the same layout this gave 440, 580 and 330 ps at tt, ss and ff (``signoff sim signoff/flash_slice.toml resolve --corner C``). The thresholds themselves are held by the threshold bench's own limit.
- **Latch crossing on the clock pad.** Raising the upper latch crossing to 4.1 um, away from the lower one, put it on the third-metal pad of the clock's via stack on the axis, and the extraction found qb shorted to ckc in every tile (``signoff extract signoff/flash_slice.toml``). The crossing stays at 3.6 um.
- **Notch beside a gate contact.** An output crossing drawn 0.045 um above the gate contact of M9 left a notch narrower than the first-metal spacing beside the contact's wider pad (met1.2 and m1.2, ``signoff run signoff/flash_slice.toml --only drc,lvs``). The crossings now run at the heights of the gate contacts themselves.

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
- **False warm lock.** Half a UI from the lock the detector's sign flips at random, so four reversals declared lock there after a long idle, DECISION_DIRECTED's slow gear hardly moved the code and the exit fell back to cold training at ss (3,824 ns after a 13 us idle). A warm CDR_LOCK now ends only after four words in a row that are locked and have a good eye with the held taps, and a locked word with a bad eye steps the code on.
- **Lock off the eye's centre.** The detector settles where h(-1) = h(+1), which at ff is 86 ps after the eye's centre and left 0.118 UI to the right-hand edge. The detector now settles where its word sum equals a register-set offset (LOCK_OFFSET, default 5), chosen so that the loop's own lock is centred at all three corners. A first predictor that treated the thermometers as codes suggested offsets near 80, at which the loop walked through every code.
- **Integral wander at 100 ppm.** With an integral gain of 4 in ACTIVE the held rate ranged from 48 to 108 against the true 102. ACTIVE now has its own gain of 1, which narrows it to about 70 to 100.
- **Code wrap in a behavioural testbench.** A testbench that took the sampling time from the code modulo 2 ns skipped or repeated four bits at every wrap between codes 127 and 0. The model's harness unwraps the code, as the real clocks move continuously.
- **Simulator limits.** Icarus rejects a variable index into the first dimension of a multi-dimensional packed array, constant bit selects inside ``always_comb`` and function output arguments. The logic uses unpacked arrays, continuous assigns in generate loops and return values instead.
- **Hold load at 500 MHz.** The deserialiser decoded ``count == 2`` straight into the enables of its 231 hold flops, and in the flow that path missed setup by 1.5 ns at the slow corner before the clock tree. The load is now decoded a cycle early into a flop of its own, with the same timing of the hold register. After routing that flop's fanout still missed by 0.68 ns at the slow corner. Four copies, each driving a quarter of the hold register, still missed by 0.51 ns after the clock tree, and eight copies missed by 0.29 ns after routing (flows of the pipelined logic at b843266 and 95d2b06, slow Liberty corner alone). The kit's reset flop and multiplexer alone take about 2.2 ns at that corner (OpenSTA on a flop driving 14 multiplexers, ideal clock), so no number of copies can meet the 2 ns cycle. Synthesis also merged the equal copies even with a keep attribute on their signal. A clock gate on the hold register met the enable's timing in principle, but the clock tree builder balanced every ck[0] sink to the gated branch, which raised the tree's latency from about 0.8 to 1.75 ns, left the gate's enable 0.72 ns short and broke the capture's reset recovery. In the flow the hold register is now built of the kit's enable flops, which have no reset and a shorter enable setup, driven by eight load flops. The word counter's incrementer then missed by 0.1 ns, so it is now a Johnson counter. After the clock tree the enables met with 0.13 ns.
- **Three flows in one folder.** The first ``make flow`` ran the bench through ``signoff sim`` without a corner, which started it at all three corners of its configuration at once. Each run emptied ``build/flow`` at its start, so two of them failed and one finished. The target now names one corner.
- **Word logic too deep for the slow corner.** In the flow at ss_100C_1v60 with a 5 % derate, the path from the FFE's decisions through the detector's sum, the phase loop and the interpolator decoders took 36.8 ns in the synthesised netlist against the word's 16 ns. The phase code now decodes its three candidate codes (code, code + 1 and code - 1) from its registers, and the loop's step only selects among them, which brought the path to about 30 ns with the same behaviour. A balanced tree for the detector's 64 terms gained nothing, because synthesis maps the chain and the tree to the same carry-save adders, so it was dropped. After routing the word logic still missed setup by 9.9 ns at 205 endpoints, on this path and on the FFE's path into the LMS comparisons, which led to the word pipeline below.
- **Pipeline stages that were not enough.** The first plan registered the FFE's output and the detector's word sum, each stage starting at a register. In the synthesised netlist at ss_100C_1v60 the FFE's path from the word register still took 16.7 ns, 6.3 ns of it in the thermometer decoders, and the detector's 64-term sum alone took 20.5 ns, because its ten carry-save levels each cost about 1.15 ns in the kit's full adder at that corner (OpenSTA on the flow's synthesised netlist, ideal clocks). The hold register now loads half a word ahead of ``word_clk`` and the decoders sit between it and the word register, which holds codes (a multicycle path with 8 ns of setup and of hold). The detector takes its decisions from the codes' own signs, which the raw eye allows, starts from the word register and adds four registered partial sums in a second word. The FFE registers its taps' odd multiples, the LMS its error signs and its count of small outputs, the checker its error count, and the phase code compares the loop's code with the applied code a word ahead. In a lane testbench that steps the phase code by four with an override, the detector's sum moves four words after the code, as before the pipeline, because the earlier hold load makes up for the detector's second register.
- **LMS hunting after the pipeline.** With the taps' multiples, the equaliser output and the comparisons registered, a tap's step reaches the comparisons three words later, and the products in between stepped it again. In the lane testbench at tt the taps swung by up to 4 LSB in ACTIVE, walked by up to 3 LSB while the far end went quiet, and the idle exit made 12 errors over 64 words. A tap that steps now takes no step for three words, and the step already held back for it is dropped. The taps then stayed within 1 LSB in ACTIVE, held through the quiet far end, and the idle exit was error-free.
- **Flow too slow for CI.** At a29ef2a the flow took 53.5 minutes with NUM_CORES=5 on this machine while three cores ran other work, 36 of them in detailed routing. Its first pass took 19 minutes, 3.2 of them for a pin access that global routing had already made, and the 31 nets that broke the antenna rule after it took three rounds of diodes (48, 14 and 4), each with a new pin access and a partial reroute, 17 minutes in all. Detailed routing now takes its access points from global routing (the first pass's violations and wire length came out the same), global routing repairs antennas with a 20 % margin, and detailed routing may repair once. With these and a met1 with fewer tracks for global routing (below), the flow took 32.4 minutes at 4bf5a88 under the same conditions, detailed routing 15.2 of them, and about 20 minutes on CI's 8 cores is an estimate, not a measurement. In the CI run at 9b42a87 the flow took 29.8 minutes on 4 cores beside the other benches.
- **ABC for a smaller netlist.** With ABC's own pass (SYNTH_ARGS without -noabc) synthesis gave 15,379 cells against 13,350 with -noabc, and with ABC_AREA 17,254 and 18,393 (with and without the pass), so no setting shrank the netlist. The worst word path of the synthesised netlist at ss_100C_1v60 with ideal clocks and the 5 % derate missed by 14.66 ns with -noabc, 12.36 ns with ABC's pass, 13.04 and 10.98 ns with ABC_AREA. The flow keeps -noabc for the cells; whether the pipelined logic wants the 2.3 ns of ABC's pass is for the RTL to judge.
- **Denser floorplans.** At CORE_UTILIZATION 40 and PLACE_DENSITY 0.60 the global route's wire went from 996,346 to 920,308 um and at 50 and 0.70 to 877,859 um, but the first pass of detailed routing left 8,472 and 9,608 violations against 7,360 and took 15.3 and 20.0 CPU-minutes against 14.5, and the second pass 15.8 against 14.9. Both runs were stopped there, and the floorplan stays at 30 and 0.45. A sparser placement (PLACE_DENSITY 0.40) lengthened the wire by 5 % and left as many violations after the first pass as 0.45 did (5,498 against 5,505, with met1 as below).
- **Crowded met1.** Most violations after the first pass were shorts and spacing on met1 (4,892 of 7,360). Global routing with 50 % of met1's tracks left 5,505 and with 30 % 4,709, against the kit's 80 %, and the first pass took 12.2 and 12.1 CPU-minutes against 14.5, so the flow gives it 30 %. The wire that moved up brought more antenna repairs: with the 20 % margin, global routing placed 233 diodes with 50 % of met1 and 412 with 30 %.
- **Antenna repair after detailed routing.** With the 20 % margin global routing's repair (diodes and jumpers) still left 44 nets breaking the rule after detailed routing (4bf5a88), one repair round left 2, and the round cost a new pin access and a partial reroute (4.9 minutes on 5 cores, 22 CPU-minutes). Repairing by diodes alone in global routing (4b6644f) placed 704 diodes against 394 and left 23 nets after detailed routing and none after the round, but detailed routing took 68.7 CPU-minutes against 58.7, so it was reverted. The round is still needed, and a second round to clear the last nets is not allowed.
- **Setup repair on an 11 ns miss.** After the clock tree, setup repair on the word path gained 0.67 ns in 20 iterations and 0.39 ns more in the next 1,000, which took 6 minutes on 5 cores. It stops after 100 iterations; hold repair, which takes seconds, is not bounded.
- **Taps that wander in ACTIVE.** Before the gear, the model's dither run at 21e08aa held 39, 19 and 26 distinct tap sets over 512 words of ACTIVE at tt, ss and ff (the main tap from 24 to 27 at tt, the first post-cursor from -4 to -1 at ss). Averaged over the sets they held, the worst drawn part at ss had no margin at all, because the sets with a larger post-cursor tap misdecide whole patterns once a threshold is off. A step threshold of 16 in ACTIVE alone left 15 sets at tt, where the main tap still migrated for a few hundred words after DECISION_DIRECTED and then hunted between two values. With an update every fourth word as well, the taps stay within one LSB (LMS_ACTIVE).
- **Equaliser error as the centring measure.** On the model at tt the mean of ||y| - target| over a PRBS7 period is set by the 3-bit quantiser more than by the phase, and its minimum lay 0.15 UI after the bathtub's centre, close to the right-hand edge. The mean code magnitude peaks within about 20 ps of the centre at tt, ss and ff, and the centring uses it.
- **One word more on one side.** The first centring added the last word's magnitude to the early side and not to the late one, about 40 against a hysteresis of 8, and walked the lock 0.26 UI early at tt. Both sides now sum the same words.
- **Centring that stopped where the detector is steep.** With a fixed step of 2 units either side and equal sides counted as turns, the centring ended within 2 units of any start where the detector's gain is high, and in the logic bench it stopped at -3 from a start of -5 while the default start ended at 10. Equal sides now widen the step up to 4 units more and count as a turn only at the widest step, and in the logic bench of the CI run at 5ef4465 the centring ended at 12 from -5 and at 11 from the default start.
- **Centred lock and the idle exit.** The model's idle case leaves ACTIVE after 64 words, while the centring is still moving the offset to and fro. When the centring snapped back to its centre on idle entry, the held code no longer matched the detector's target and the warm CDR_LOCK at tt took 768 ns against 368 ns with the centring off (dither runs' front-end file of bench ``model`` at tt, 20 us of IDLE at 100 ppm). A pause now keeps the offset last applied, and the warm CDR_LOCK took 544 ns. The rest is the centring's to-and-fro at idle entry, which a longer ACTIVE ahead of the idle would end first.
- **Late lock at ss.** With the lock at 2,786 ps or later at ss (LOCK_OFFSET 2 or less with the centring off), training ended with the first post-cursor tap at 0 and the second at -4, and the nominal part kept 0.02 UI. At ss the code magnitude is flat from about 2,750 to 2,815 ps, so a centring with a hysteresis of 4 drifted there. The hysteresis stays at 8.
- **Worst part at ss.** The specification's 0.25 UI is met at ss by the nominal part with room (0.40 to 0.44 UI) and missed by the worst of the 30 drawn parts, whose own bathtub lies lopsided about any lock of the nominal part (part 14, about -0.19 and +0.12 UI). Each attempt below is the worst part at ss on the model bench's front-end files, with the other corners beside it (tt, ss, ff):

  - LMS gear alone (threshold 16), lock offset fixed at 5: 0.272, 0.262, 0.207 UI, ff missed.
  - Lock centring with a fixed step of 2 units, no gear divider: 0.409, 0.293, 0.333 UI, every corner met, but from ten units off the default the centring stopped two units from its start (above), and the main tap ranged over 4 LSB at tt.
  - The widened centring with the gear divider of 4: 0.398, 0.239, 0.296 UI; with the offset snapping to the centre on a pause 0.452, 0.250, 0.329 UI; with the pause keeping the offset, as built, 0.389, 0.214, 0.296 UI. The differences come from the dither (2 or 3 codes at ss) and from where on the flat magnitude the centring stops (2,757 to 2,776 ps).
  - No integral updates in ACTIVE (TRACK_GAIN 0), which brought the dither to 2 codes everywhere: 0.395, 0.248, 0.252 UI. More agreeing words after the centring (10 or 12) raised the dither at ss to 5 and 6 codes.

  The part's lopsided bathtub and 2 to 3 codes of dither leave no lock of the nominal part with 0.25 UI for it, so the row stands in ``signoff/pending``. A loop filter that averages the detector over several words before it steps, in place of counting agreeing signs, is the next thing to try.
- **Integral rate held through IDLE.** The model's idle case left ACTIVE after 64 words, and over 20 us of IDLE at 100 ppm the integral turned the held code 129, 118 and 71 steps at tt, ss and ff against 128, so at ff the lock came back about two UI away (design review E4). The rate held through IDLE is now measured from the applied code (README, Held rate).
- **Filtered integral after a short ACTIVE.** Low-passed over the first 256 words of ACTIVE, the integral gave held rates of 89 to 123 at the model's three corners and the logic bench's case, against 105 at 100 ppm, which is up to 20 steps over 20 us. After 64 words it gave 6 to 149. The loop's lag still settles from training then, so the window starts 128 words into ACTIVE, and it measures spans of 128 words and more from the code itself.
- **Centring held back for the rate.** With the centring started only once a span of 256 words was measured (448 words into ACTIVE), LMS first settled at the start offset, and from -5 the logic bench's centring stopped at -6 for four seeds, against 12 when it starts with ACTIVE. It starts with ACTIVE again. The window keeps the centre's moves, which cost the short ACTIVE of 512 words up to 10 steps at the exit at -100 ppm (held rates of -113 and -117 against -105 on the logic bench's case and at ff).
- **Frozen slices as data.** Slices whose comparators are not clocked keep their codes, so the words from IDLE to the first sampled word repeat every four samples, with a detector sum of zero and enough sign changes not to be quiet. The fast gear stepped down on each of them (the stale -LOCK_OFFSET), six codes before the first sampled word, and the warm CDR_LOCK at tt took 29 words after a 2 us idle at the receiver's frequency. Such a word is now quiet.
- **Fast gear hunting on the warm path.** With the held code within a step of the lock, the fast gear of one step a word hunted over about five codes with a period of some 20 words, so the four reversals of the lock test took 35 to 40 words and a 512-word ACTIVE fell back at tt. The slow gear from the start (four agreeing words) pulled a 7-step error in too slowly and fell back at ff; two agreeing words after the first turn still hunted over three codes. The warm gear now takes back three steps at the first turn and goes on in the slow gear. The cold path keeps one step a word: the same gear there changed the training's trajectory, and LMS at ss ended at 0, 20, 0, -3, where the worst part kept no margin (the note Late lock at ss).
- **Search on one bad word.** At ff a good lock gives two small outputs in about a quarter of its words, and each locked word with a bad eye stepped the code up, off the lock, until DECISION_DIRECTED timed out. The search now needs two bad words in a row.
- **A tap step at the quiet edge.** With 512 words of ACTIVE in the quiet-before-idle case, the step held back from the word in which the far end fell quiet landed one word before the quiet flag, and the main tap moved from 26 to 27. LMS now also stops for a word whose own codes are quiet, one word ahead of the flag.
- **Offset kept on a pause.** A pause that kept the side's offset left the held code up to six steps from the detector's target when idle entry fell while the loop moved between sides, and the exit fell back (512 words of ACTIVE at +100 ppm on the logic bench's case). The pause now takes the offset to the centre, as tried before (the note Centred lock and the idle exit), which with the held rate and the warm gear left every exit at 368 to 512 ns.
- **Fallback from the start offset.** A fallback reloaded LOCK_OFFSET, so the cold CDR_LOCK after it moved about ten codes from the held lock and took 33 to 43 words at tt, and the model's forced fallback took 1,904 to 1,936 ns. A fallback now keeps the centre and centres again in ACTIVE.
- **Fallback forced by a longer channel.** A pulse stretched 1.2 times while idle left the held taps good enough at tt and ss, so no fallback came, and at 1.3 times the cold training on the new channel alone took up to 1.4 us at ff. The model's forced fallback keeps the far end quiet instead until the warm CDR_LOCK has timed out, so the cold path after it trains on the same channel.

- **Parts judged at the nominal part's taps.** Until bench ``model`` trained each drawn part as itself, every part was judged at the nominal part's lock and taps from one training with noise seed 1. Trained as themselves on the front-end files of bench ``model`` at abf8f71 (``signoff sim signoff/figrix.toml model --corner C``), the first 12 parts at ss kept 0.008 to 0.395 UI (6 below 0.25 UI) and ended at five different tap sets: [0, 19, -2, -1], [0, 19, -1, -3], [0, 20, 0, -3], [0, 20, -3, -1] and [-2, 18, 0, -1]. With the same 30 parts' thresholds, a fixed tap set and the lock moved to each part's own bathtub centre, [0, 20, 0, -3] kept 0.045 UI for the worst part at ss and any set that decides like the raw code sign ([0, 16, 0, 0], [0, 22, -2, -1]) kept 0.317 UI at ss, 0.455 at tt and 0.403 at ff.

The tries below each ran the logic around the model for the nominal part and the first 10 to 30 drawn parts on those front-end files, on the working tree between abf8f71 and 0db7f9b.

- **Sign-error LMS.** Sign-error LMS with the code's level and a word sum without dead zone has one minimum with the reference known (note LMS map and lock centring). At ss every part ended at [0, 16 to 17, -1 to 0, 0], as good as the raw sign, but at tt every part went to the least-error equaliser [0, 20 to 21, -4 to -5, 0 to 1], where the worst of 10 parts kept 0.097 UI and even a centred lock leaves the worst part 0.275 UI. The 3-bit quantiser turns a post-cursor of under half a code step into code-sized corrections that misdecide samples near the threshold. An L1 leak on the pre- and post-cursor taps up to 0.1 of a full correlation did not move the tt end point. The LMS now adapts the pre- and post-cursor taps only on samples decided wrongly or within the main tap's weight of the threshold, with the main tap held at 24, and every part tried ends at [0, 24, 0, 0] at all three corners. Counting samples up to three or four main-tap weights instead sent ff to [2, 24, -2, -2] and [5, 24, -5, -5] on the map, with no margin left.
- **Slow gear that counted agreeing signs.** The detector's word sums carry the pattern's own spread, about 4.4 units rms at the lock at tt, so six agreeing signs in a row came often enough to dither the code over three to four steps. The slow gear in ACTIVE now sums the detector over words and steps when the sum passes eight times AGREE_WORDS, which held the dither to 2 codes or less for 29 to 31 of 31 trainings at each corner and 3 codes for the rest.
- **Filtered gear under a centring in ACTIVE.** With the centring still in ACTIVE, its sides of up to 8 units moved the detector's target faster than the filtered gear followed, the sign stayed one way for 64 words and the loss-of-lock test took the lane out of ACTIVE 640 words in, at ff for 8 of 10 parts. The centring now runs before payload (next note).
- **Integral wander in the centring.** The first CENTRE state kept the integral path updating on every word's sign, which the sum's and the sign's different zeros bias, and ACTIVE began with the rate tens of LSB off. The filtered gear then stepped one way for hundreds of words to follow it and the stuck test ended ACTIVE. Resting the integral while the centring moved the lock, and letting it take up the rate for 192 words at the centre, left one training in 120 of ``make seeds`` at 6d19a6e (part 3 at ff, seed 6) entering ACTIVE with its code slewing 0.1 step a word, where the stuck test ended ACTIVE at once. The integral now steps with the filtered gear all through CENTRE, CENTRE waits until the loop no longer slews, and the slewing count starts only once the centring has ended; that part then kept its lock at 2,748 ps with a dither of 1 code.
- **Integral steps four times larger.** Taking four times the gain on each filtered step ended those loss-of-lock exits but raised the dither to 5 to 7 codes for some parts at ff. ACTIVE keeps TRACK_GAIN a step.
- **Stuck on steps of one direction.** Counting 8, then 32, filtered steps of one direction as a loss of lock still ended ACTIVE at a steady lock, while the integral path worked off a rate error through steps of one direction. A loss of lock in the filtered gear is now a run of slewing steps, each passing the limit within four words of its hold.
- **Centring on a different gear from ACTIVE.** With the old sign-counting gear in CENTRE, the centre found there was not the lock of ACTIVE's filtered gear for the same offset, because the sum's zero and the sign's zero lie up to several codes apart. Part 3 at ss ended at 2,844 ps against a bathtub centre near 2,778 ps and kept 0.067 UI. CENTRE now runs the same filtered gear, with a limit of AGREE_WORDS alone while the sides change, and the worst of 30 parts at ss rose to 0.245 UI.
- **Centring on reference errors.** Balancing the training reference's bit errors on the two sides needs sides near the eye's edges. The widest spread of 15 detector units moved the lock only 4.3, 5 and 8 codes either side at tt, ss and ff, where no error came in about 6,000 bits a side, so the centre never moved from its start.
- **Wider centring spread.** A first spread of 5 units (up to 9) instead of 2 (up to 6) moved the balance of the code magnitude early at ff and tt, and the worst of 10 parts kept 0.164 and 0.226 UI.
- **Full code magnitude.** The centring's magnitude counted codes 0 and 7 as 3. On the model the outermost comparators' offsets moved its balance up to 35 ps from a part's bathtub centre at ss (17 ps with the magnitude limited to 2), and part 0 at ss ended 27 ps early at 0.245 UI. With the limit the worst of 30 parts at ss kept 0.273 UI.
- **Lock test at a flat detector.** With the lock where the detector's summed word errors balance, at ff 76 % of the words in ACTIVE summed exactly to the offset, 21 % lay above it and 3 % below, so the sign-based lock test of the warm CDR_LOCK found almost no reversals, and every idle exit at ff fell back to cold training (1,648 ns, and 2,256 ns for the forced fallback; bench ``model`` at ff on the working tree after bc4fdb8). Summing the detector's signs instead of its errors in ACTIVE kept the sign balance at the lock but let the rate drift (a held rate of 118 against 104.9) or the fast gear run ten codes through the flat zone on the exit, and stepping the integral on every word's sign brought back a dither of up to 11 codes. A word whose sum equals the offset now counts as a reversal, and the exits at ff took 448 and 480 ns and the forced fallback 1,616 ns.
- **Short ACTIVE before an idle at tt and ff.** ACTIVE's filtered gear locks where the detector's summed word errors balance, and the warm path's sign-counting gear and lock test where the signs balance. After the long ACTIVE the exits took 384 to 448 ns, but after 512 words of ACTIVE at +100 ppm the warm CDR_LOCK at tt and ff timed out and the exit fell back to cold training, in 1,552 ns against the 2 us row, with no bit slipped (bench ``model`` at e3d365d). Summing the detector's signs in ACTIVE and CENTRE instead kept those two exits at 448 ns at tt but fell back at ff on the warm DECISION_DIRECTED's eye test, and stretched the long exit at ss to 528 ns, so it was not kept. This stays open.
- **Half a UI at the exit.** The logic bench's case that moves the sampling clocks 16 steps while idle reached ACTIVE without a fallback in 640 ns before the filtered gear and CENTRE. At e3d365d it falls back to cold training and ends at 2,000 ns, on the case's own 2 us bound (bench ``logic``). The warm CDR_LOCK searches from the detector's unstable zero with the sign-counting gear, whose lock lies apart from ACTIVE's, and the search and the lock test then take the warm time-out. This stays open.
- **Sides of 64 words.** With 64-word sides the centring ended early on the measure's noise for some parts at ff (part 24 at 0.244 UI, 43 ps early). Sides of 128 words gave that part 0.348 UI, and a centring that needs six turns instead of four gained less.

Model harness
-------------

- **Reset at time zero.** ``rst_n`` started low in its declaration, so Icarus saw no falling edge, the word clock stayed stopped and 152 of 153 output bits of the first reset test were unknown. The testbenches now start ``rst_n`` high and lower it after the first clock edges, as a power-on reset does.
- **Batch off by one period.** Each word's thermometers first covered the eight periods after the word edge, so the next word's write landed before the last period's slices had taken their values and TRAIN timed out. The batch now covers the edge's own period and the seven after it.
- **Cost of the common-mode wait.** A cold start through the 581 us wait took 67 CPU-s, mostly Python reads and writes of wide signals every word. 32-bit integer signals brought it to 44 CPU-s.

Model
-----

- **Margin of an equaliser that no part has.** ``timing_margin_ui`` was formed with least-squares taps and the nominal thresholds. Formed again from the tap sets that the logic held in ACTIVE and from 30 drawn parts, with bench ``model``'s front-end files at 21e08aa and that commit's logic, the nominal part kept 0.354, 0.319 and 0.408 UI at tt, ss and ff and the worst part 0.272, 0 and 0.207 UI. The row now takes the worst part, on the logic's own taps and lock.
- **Pads on a DC source.** A DC source through 50 ohm straight onto the pads stopped ngspice's time step within a few ns at the kit's ESD diode. The slice deck leaves the pads out, where they are reverse biased and carry no signal current.
- **Pulse that moved with the clocks.** Each track-and-hold dumps charge onto the CTLE right after its sampling edge, so the clocked pulse changed with the bench clock's phase (main cursor 190 to 174 mV for a 240 ps move). The model takes a smooth pulse and corrects each cursor by the clocked pair's difference at the sampling instant, and the lane takes the clocked pair again at its own sampling phase, which brought the eye agreement at tt from 22.4 % to 1.5 %.
- **False operating point.** With all four track-and-holds in hold at t = 0, a clocked pulse run settled with the CTLE outputs at 6 V. The phases that are high at t = 0 now start high, and every run whose nodes leave the rails is refused, in the model and in the lane.
- **Interpolator jump.** A code jump of 2 UI had not settled after 6.5 ns (37 ps drift). The phase deck steps 1 UI at a time after a 6.5 ns start-up.
- **Thresholds beyond the swing.** A +-36 mV threshold search missed the outer thresholds, and at ff the CTLE could not reach them at all. The search covers +-150 mV, and a comparator that never decides within the swing is reported as such.
- **Unsettled first step of the threshold search.** Each comparator's search began one period after the input jumped from the previous comparator's last level, or from the wake-up input for comparator 0, before the held value had settled. At ss a wrong first decision sent four of the seven searches into the wrong half, and their brackets at the slice were 20 to 77 mV wide (comparator 0 at -265 mV with the threshold near -278 mV). Each comparator's first level is now applied one period before its search and that sample is not read. At ss the brackets are 3 to 9 mV (model's block measurements on the schematic, ``signoff sim signoff/figrix.toml model --corner ss``).

Measurements and lane bench
---------------------------

- **wrdata headers.** The first reader split names on spaces, but ngspice pads each name to a fixed field that grows with ``numdgt``, and an expression name holds spaces. The reader takes the field width from the header and strips the names.
- **Long vector names.** The first block meters' currents carried names such as ``i(v.xafe.vsupply_interpolators)`` that run past ngspice's name field. The reader took the field width from the header's length, which with such names happened to divide by the number of columns and gave a wrong width, so every name after the fifth came back with leading spaces and the idle bench stopped on a missing ``v(xafe.ctlep)`` (``signoff sim signoff/figrix.toml idle --corner ff``). The reader now takes the width from a data row, whose numbers never run on, and accepts a width only when no name keeps a space at either end.
- **Floating supply meters.** The first supply split placed a 0 V source between the front end's vdd and each block group inside ``rx_afe``. The transistor lane at tt then took 1,180 CPU-s against about 370 (``signoff sim signoff/figrix.toml lane --corner tt``), and the first 4 ns of its deck, rerun by ngspice alone, took more than 8 CPU-minutes against 26 CPU-s. The same 4 ns with each group fed by its own source to ground took 27 CPU-s. A 10 mA loop current through each floating meter, which loosens Newton's test on its branch current, did not help, so the cause lies in the floating sources themselves and was not traced further inside ngspice. ``rx_afe`` now has a supply port for each block group, and the bench feeds each port from its own source.
- **Time step.** ngspice takes the printing step of ``.tran`` as its largest step, so a 1 ps step made a 6 ns interpolator run take 40 CPU-s. The lane decks use a 10 to 20 ps step and let the truncation error set the rest, which moves edges by less than 1 ps, and KLU halves the time of the whole lane.
- **Negative pulse.** The phase choice searched around the largest sample of the pulse response, so an inverted response started the search at time zero. It now searches around the largest magnitude, and an inverted chain shows as inverted decisions, which the lane refuses.
- **Lane too slow for CI.** At reltol=1e-4 the lane took 71 CPU-minutes at tt. The characterising run ``lane_tolerance`` (``make characterise``) simulates 40 bits of the lane deck at both tolerances. At reltol=1e-3 it gave 299 CPU-s against 869, with the ck[3:0] edges within 2.12 ps, every sampled CTLE value within 1.84 mV and every latch decision unchanged, so the lane decks run at 1e-3.
- **Lane's own CPU budget.** At reltol=1e-3 the lane bench took 994 CPU-s at tt, 853 at ss and 1,336 at ff (the transistor lane alone 880, 747 and 1,197), against 900. The preamble went from 33 to 12 bits and the tail from 10 to 8 UI, which the alignment of the compared bits still covers, and CI leaves two cores to the benches' side processes. The budget is still missed at tt and ff.
- **Looser absolute tolerances.** vntol=1e-5 with abstol=1e-9 cut Newton's iterations from about nine a time point to six and the lane's CPU time by a further fifth, but moved the sampled CTLE values by 2.02 to 2.2 mV against reltol=1e-4, above the 2 mV that the lane may move. The lane keeps the default absolute tolerances. Gear integration and sine-wave bench clocks were slower or no faster.
- **Series resistance of the pad diodes.** The lane still took about nine Newton iterations a time point. The plain junction model ``diode_pd2nw_05v5`` carries a series resistance that the kit enters per unit area, and at our 50 um2 junction it comes out at about 1e-11 ohm. That near-short internal node kept Newton from converging and cost the lane about three times its iterations (5,598 against 1,705 over the first 6 ns of the tt lane deck run by ngspice alone with ``rusage``, with 1,683 once fixed). The pad now uses the kit's ESD variants ``diode_pd2nw_05v5_esd`` and ``diode_pw2nd_05v5_esd``, which place the junction behind a 1.1 ohm resistor, with the areas divided by the model's own factor of 1.54 so the junction capacitance stays at 30 fF. Return loss moved by less than 0.01 dB, and the transistor lane at tt fell from 1,227 to 317 CPU-s (schematic, ``signoff sim signoff/figrix.toml lane --corner tt``, both under the same load).
- **Largest step of the faster lane.** With the pad fixed, the characterising run ``lane_tolerance`` on the schematic at tt (``signoff sim benches/characterise.toml lane_tolerance --corner tt``) gave 2.03 ps on the ck[3:0] edges but 2.8 mV on the sampled CTLE values against reltol=1e-4, above the 2 mV that the lane may move. At reltol=1e-3 the time step sits at its largest most of the time, so the largest step sets the error. Over the same 40 bits, rerun by ngspice alone from that run's decks, a 12 ps step gave 0.8 mV and a 10 ps step 0.4 mV with every decision unchanged, while reltol=3e-4 and 5e-4 at 20 ps, and a 14 ps step, each changed one decision row. Those runs compared every decision row, also the rows before the first bit reaches the slices, where the centre comparator decides on an idle input. A later run on the final design differed in two such rows only, so the tolerance run now compares the rows after 6 ns, as the lane compares nothing earlier. Which rows the earlier runs changed was not looked at. The lane decks run at reltol=1e-3 with a 12 ps step, which costs about 1.2 times the CPU time of a 20 ps step.
- **Device bypass in the lane.** Bypass took about an eighth off the lane and moved the sampled values by 0.9 mV at tt (the 40-bit tolerance decks rerun by ngspice alone), but at ff it held the clock buffers at their start-up balance point for 48 ns, so the lane's decisions began at bit 50 and the bench failed (schematic, ``signoff run signoff/figrix.toml`` on the working tree). The lane runs without bypass.
- **Clock start of the lane.** The lane's bench clocks started low, as the model's phase deck did, so the interpolator tails kicked vbn when the clocks began and the sampling edges drifted by several ps over the first 30 ns. Both decks now start every bench clock high, falling first at its own steady falling edge. At tt the lane stayed error-free and the eye agreement went from 2.3 to 1.8 % (schematic against the model, ``signoff sim signoff/figrix.toml lane --corner tt``).
