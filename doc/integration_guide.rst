Integration guide
=================

The lane trains itself. Once the chip raises ``link_en``, the sequencer in ``rx_logic`` biases the front end, starts the sampling clocks, locks the phase loop and adapts the four FFE taps, and it raises ``rx_valid`` when it reaches ACTIVE. The chip supplies power, references, the two 500 MHz clock pairs and a reset, tells the lane when the line's common mode has settled (``cm_valid``), and reads status through a small register port. With ``link_en`` low the lane enters IDLE and keeps its taps and phase code, so a port that wakes from idle skips the tap training.

The sequencer counts its times in words of 16 ns, the period of ``word_clk`` (ck[0] divided by eight). Register names and addresses are those of the README's register map. Every figure was made with the registers at their reset values unless a different setting is named.

Connections
-----------

``rx_afe`` and ``rx_logic`` are wired to each other and to the chip as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Signal
     - From, to
     - Requirement
   * - ``vdd_termination`` .. ``vdd_clock_buffers``, ``vss``
     - chip to ``rx_afe``
     - 1.8 V +-5 % on each of the six block supplies, present whenever ``rst_n`` is released
   * - ``ibias``
     - chip to ``rx_afe``
     - 20 uA into the lane. It also biases the interpolators, so it must flow in OFF and IDLE too.
   * - ``refp``, ``refn``
     - chip to ``rx_afe``
     - 1.4 V and 1.0 V, sourcing the ladder current
   * - ``cki_p``, ``cki_n``, ``ckq_p``, ``ckq_n``
     - chip to ``rx_afe``
     - 500 MHz at 0, 180, 90 and 270 degrees, running in every state
   * - ``ck0`` .. ``ck3``
     - ``rx_afe`` to ``rx_logic``
     - To ``ck[3:0]`` and, on short branches of their own, to ``ck_capture[3:0]``
   * - ``d0_0`` .. ``d3_6``
     - ``rx_afe`` to ``rx_logic``
     - To ``d0[6:0]`` .. ``d3[6:0]``
   * - ``en_afe``, ``en_clk``
     - ``rx_logic`` to ``rx_afe``
     - Direct. The chip must not drive them.
   * - ``pi_quad_*``, ``pi_weight_*``
     - ``rx_logic`` to ``rx_afe``
     - Direct, 66 lines
   * - ``rst_n``
     - chip to ``rx_logic``
     - Asynchronous, active low
   * - ``link_en``, ``cm_valid``
     - chip to ``rx_logic``
     - Asynchronous, each passes two flops on ``word_clk``
   * - ``reg_*``
     - chip to ``rx_logic``
     - Synchronous to ``word_clk``
   * - ``word_clk``, ``rx_data``, ``rx_valid``, ``state``, ``timeout``
     - ``rx_logic`` to chip
     - ``rx_data`` and ``rx_valid`` change on ``word_clk``

The interpolators take their bias from the CTLE's bias master, which ``en_afe`` does not switch off. The sampling phases ck[3:0], and with them ``word_clk`` and the register port, therefore run in every state as long as ``vdd``, ``ibias`` and the I and Q clocks are present.

``word_clk`` follows the applied phase code. It moves by one interpolator step (15.6 ps) at most per word and runs at the far end's rate once the loop has locked, so the chip takes ``rx_data`` and the register port in that clock's domain or crosses them into its own.

The capture flops take slice k on ck_capture[(k+3) mod 4], 1.5 ns after its sampling edge. In the CI run at 62d155b (bench ``lane``, extracted slice with the other blocks as schematics) the latch outputs changed between 304 and 856 ps after their sampling edge over the three corners. The capture branches must keep their clock inside the window this leaves (design review, D4, and the README's Clocking section).

Power-up and cold start
-----------------------

We bring a lane up in this order:

#. Hold ``rst_n``, ``link_en`` and ``cm_valid`` low while ``vdd``, ``ibias``, ``refp``, ``refn`` and the I and Q clocks come up. In reset ``en_afe`` and ``en_clk`` are low and every output of ``rx_logic`` is known.
#. Release ``rst_n``. Its release is synchronised to each of ck[3:0] and to ``word_clk``, which stays low in reset and starts a few ck[0] cycles after the release. The register block leaves reset two ``word_clk`` edges later, so the chip waits at least four words before the first register access, as the logic bench does.
#. Write the registers whose reset values do not suit the chip (next section), with ``link_en`` still low, so the lane stays in OFF.
#. Have the far end send PRBS7, then raise ``link_en``.
#. Raise ``cm_valid`` once the line's common mode has settled.
#. Poll STATUS (0x01) until its state field reads 5 (ACTIVE) or its time-out bit is set. ``rx_valid`` rises with ACTIVE, after the lock centring in CENTRE (7).

The sequencer walks these states on a cold start:

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 42 20

   * - State
     - ``en_afe``
     - ``en_clk``
     - Work and exit
     - Time-out (reset value)
   * - OFF (0)
     - 0
     - 0
     - Waits for ``link_en``.
     - none
   * - BIAS_SETTLE (1)
     - 1
     - 0
     - Front end wakes. Leaves after BIAS_LENGTH words (5 cold, 3 on idle exit) and, on a cold start, once ``cm_valid`` has been seen.
     - TIMEOUT_BIAS, 65,535 words (1.05 ms)
   * - CDR_LOCK (2)
     - 1
     - 1
     - Phase loop steps the code one step a word on the detector's sign. Leaves when the loop reports lock, and on idle exit after four words in a row that are locked and good.
     - TIMEOUT_CDR, 128 words (2.05 us), on idle exit TIMEOUT_WARM[7:0], 40 words
   * - TRAIN (3)
     - 1
     - 1
     - LMS against the local PRBS7 reference. Leaves after LOCK_WORDS[7:0] (32) error-free words in a row.
     - TIMEOUT_TRAIN, 512 words (8.19 us)
   * - DECISION_DIRECTED (4)
     - 1
     - 1
     - LMS on the lane's own decisions. Leaves after LOCK_WORDS[15:8] (8) good words in a row, for CENTRE on a cold start with the centring on, for ACTIVE otherwise.
     - TIMEOUT_DD, 128 words (2.05 us), on idle exit TIMEOUT_WARM[15:8], 12 words
   * - CENTRE (7)
     - 1
     - 1
     - The lock centring moves the detector's offset either side of a centre until it has found the eye's centre, with LMS at rest, then holds the centre for 192 words while the integral path takes up the far end's rate. Skipped on idle exit and after a fallback.
     - none, goes on to ACTIVE after 8,192 words (131 us)
   * - ACTIVE (5)
     - 1
     - 1
     - ``rx_valid`` high. The loop tracks the far end's frequency through its integral path, LMS runs on the samples near the threshold (LMS_ACTIVE), and the rate to hold through IDLE is measured (HELD_RATE).
     - none

A timed state times out when it has lasted its time-out count plus one word. In DECISION_DIRECTED and ACTIVE a quiet word (fewer decision transitions than QUIET[5:0]) neither counts towards a run of good or bad words nor breaks it.

Registers to program
--------------------

Every run in this guide and in the datasheet used the reset values, apart from the logic bench's case that holds ACTIVE, which set TIMEOUT_BIAS to 512 words. A chip needs to revisit only these:

.. list-table::
   :header-rows: 1
   :widths: 10 18 12 60

   * - Address
     - Register
     - Reset
     - When to change it
   * - 0x0C
     - TIMEOUT_BIAS
     - 65,535
     - Must exceed the chip's longest time from ``link_en`` to ``cm_valid``. The reset value is 1.05 ms. A 0.9 V far-end common-mode step took 581 us to settle within 50 mV at tt on the schematic, in the common-mode step bench of ``make wakeup`` (design review, C3).
   * - 0x0B
     - BIAS_LENGTH
     - 5, 3
     - Words from ``en_afe`` to ``en_clk`` on a cold start (bits 7:0) and on idle exit (bits 15:8). The idle-exit value of 3 (48 ns) covers the measured wake-up of 34.5 to 36.5 ns. Values below 2 act as 2.
   * - 0x1B
     - TIMEOUT_WARM
     - 40, 12
     - Time-outs of CDR_LOCK and DECISION_DIRECTED on the idle-exit path. Keep their sum at or below the reset values' 52 words, which leave the cold path after a fallback 67 words of the 2 us (Idle entry and exit).
   * - 0x0D to 0x0F
     - TIMEOUT_CDR, TIMEOUT_TRAIN, TIMEOUT_DD
     - 128, 512, 128
     - Keep. CDR_LOCK's time-out allows a start anywhere within half a UI of the lock (design review, D5).
   * - 0x16
     - LOCK_OFFSET
     - 5
     - Keep. The lock centring starts from it on every cold start and ends near the bathtub's centre on the model at tt, ss and ff (README, Lock centring).
   * - 0x18
     - CENTRE
     - 0x4421
     - Keep the centring on. It runs in CENTRE, before ``rx_valid`` rises. Writing bit 1 in ACTIVE starts it again from LOCK_OFFSET, for example after a large temperature change, and takes the lane to CENTRE with ``rx_valid`` low until ACTIVE returns. Bit 2 tells that it has ended.

The remaining registers tune the LMS, the loop and the quiet and loss detectors, and no run has varied them at lane level. The sequencer compares its counts against the registers in every word, so we write them only in OFF or IDLE. Writes during training were not tested.

Enables and their timing
------------------------

The enables are flops of the sequencer's next state and never glitch.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Event
     - Timing
   * - ``link_en`` rises in OFF or IDLE
     - BIAS_SETTLE begins and ``en_afe`` rises two to three words later, after the two synchronising flops.
   * - ``en_clk`` rises
     - BIAS_LENGTH[7:0] words after ``en_afe`` on a cold start and BIAS_LENGTH[15:8] on idle exit (at least two), and on a cold start also no earlier than two to three words after ``cm_valid`` rises
   * - ``link_en`` falls in ACTIVE
     - LMS and the loop freeze two to three words later. One word after that the lane enters IDLE with ``en_clk`` low, and ``en_afe`` falls one word later again.
   * - ``link_en`` falls in a timed state
     - IDLE with the codes held on the idle-exit path, OFF otherwise

``cm_valid`` is read only in BIAS_SETTLE of a cold start. The lane does not check it on idle exit or in ACTIVE.

The front end's wake-up, from ``en_afe`` with ``en_clk`` two words later to valid slice codes, is measured by the model's block measurements at each corner. It was 36.5 ns at tt and ss and 34.5 ns at ff, with the extracted slice and the other blocks as schematics (``signoff sim signoff/figrix.toml model --corner C`` at commit 7901449), inside the 48 ns that the reset value of BIAS_LENGTH covers.

What the far end must do
------------------------

- Send PRBS7 (x^7 + x^6 + 1) from the moment ``link_en`` rises until STATUS reads ACTIVE, on a cold start and on idle exit alike, because a failed idle exit falls back to TRAIN, which needs it. Any data may follow. How the far end learns that the lane is in ACTIVE is left to the chip's link layer.
- Stay within 100 ppm of the receiver's I and Q clocks. The model assumes 100 ppm, and the model's training times ran with the far end at +100 ppm. The logic bench's 20 us idles ran at +100 and -100 ppm.
- Keep the clock offset steady through IDLE. The lane holds the rate it measured in ACTIVE and does not see the far end while idle.
- Keep its clock and its common mode through idle. The held code keeps turning at the rate learned before idle, and idle exit does not wait for ``cm_valid``, while a common-mode step takes 581 us to settle at tt (design review, C3).
- It may go quiet before idle entry. The quiet-line detector freezes the taps and both loop paths from the first quiet word.

The lane was characterised with a far end of 1.0 Vppd into 100 ohm through the project's own channel model (30 cm FR-4 stripline with two vias, 14 dB at 1 GHz, 100 nF AC coupling). No other channel was run.

Status and training times
-------------------------

.. list-table:: STATUS (0x01)
   :header-rows: 1
   :widths: 10 90

   * - Bit
     - Meaning
   * - 2:0
     - Sequencer state, also on the ``state`` port
   * - 3
     - Time-out on the cold path, also on the ``timeout`` port. Sticky, cleared by writing 1 or by a restart.
   * - 4
     - Phase loop locked
   * - 5
     - PRBS7 checker locked
   * - 6
     - Quiet line in the current word
   * - 7
     - On the idle-exit path, fallback to cold training still unused

The training times run from ``link_en`` rising to the word that holds the first of 127 consecutive correct decisions in ACTIVE. The model's figures come from the real logic in Icarus around the model at each corner (bench ``model`` at e3d365d, block measurements with the extracted slice).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Cold start, far end at +100 ppm, ``cm_valid`` 581 us after ``link_en``, with the lock centring
     - 647.0 us
     - 617.7 us
     - 618.0 us
     -
   * - Idle exit with held codes, 20 us in IDLE at +100 ppm after 1,472 words of ACTIVE
     - 448 ns
     - 384 ns
     - 416 ns
     - 2 us (0.5 us stretch)
   * - The same after 512 words of ACTIVE, at +100 and at -100 ppm
     - 1,552 ns (fallback), 560 ns
     - 496 ns, 464 ns
     - 1,552 ns (fallback), 432 ns
     -
   * - Idle exit that falls back: far end quiet until the warm CDR_LOCK has timed out
     - 1,632 ns
     - 1,584 ns
     - 1,600 ns
     - 2 us

The logic bench runs the logic around a model case at tt with its own front-end file (bench ``logic`` at e3d365d, 0 failures over 18 cases). The cases that are not about the centring run it on 32-word sides (CENTRE bits 10:8 at 2). It gave these times:

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Case
     - From ``link_en`` rising
   * - Cold start with the 581 us common-mode wait and the default centring, far end at the receiver's frequency
     - 634,368 ns
   * - Idle exit after 64 words of ACTIVE and 2 us in IDLE, far end at the receiver's frequency
     - 368 ns
   * - Idle exit after 1,280 words of ACTIVE and 20 us in IDLE, far end at +100 and at -100 ppm
     - 416 and 368 ns
   * - Idle exit after 512 words of ACTIVE and 20 us in IDLE, far end at +100 and at -100 ppm
     - 464 and 448 ns
   * - Idle exit after the far end went quiet 1 us before idle entry
     - 464 ns
   * - Idle exit with the sampling clocks moved half a UI while idle, through a fallback to cold training
     - 2,000 ns
   * - Idle exit with the far end absent for 48 words past the warm CDR_LOCK time-out, through the fallback to cold training
     - 2,304 ns
   * - Channel beyond the FFE's reach, time-out of TRAIN and return to OFF
     - 9,248 ns

Idle entry and exit
-------------------

The chip lowers ``link_en`` in ACTIVE. The lane freezes LMS and the loop for one word, in which the loop takes the held rate, and enters IDLE. There ``en_clk`` stops the track-and-holds' sampling and comparator clocks, and one word later ``en_afe`` removes the front-end bias. ck[3:0] and ``word_clk`` keep running. The taps stay as they were, and the phase code keeps turning at the held rate, so it follows the far end's frequency offset through the idle. The lock centring has ended in CENTRE before ACTIVE, and its centre is held.

The held rate is measured in ACTIVE from the code that the loop applies (HELD_RATE, 0x1C, with the span it was measured over in bits 15:13). The first 128 words of ACTIVE after training are not used, and a span of 128 words is ready 320 words into ACTIVE, 256 words at 448, 512 at 704 and 1,024 at 1,216. Before the first span the held rate is the integral low-passed over ACTIVE, which can be 20 % off, so an idle of 20 us after a shorter ACTIVE can leave the code more than half a UI from the far end. The exit then locks a bit early or late, which the link layer must be able to take, or falls back. We hold ACTIVE for at least 1,216 words (19.5 us) after a cold start before a long idle. At 100 ppm the 1,024-word span left the code within two steps of the far end after 20 us of IDLE at every corner, and the 256-word span within 4 steps at +100 and -100 ppm with no bit slipped (bench ``model`` at e3d365d). After 512 words of ACTIVE at +100 ppm the exits at tt and ff still fell back to cold training, within the 2 us, because ACTIVE's loop and the warm path's lock test find the lock a little apart (Design failures, Logic).

When ``link_en`` rises again the lane goes through BIAS_SETTLE (3 words, BIAS_LENGTH[15:8]) and CDR_LOCK with the held codes, skips TRAIN, and reaches ACTIVE after DECISION_DIRECTED. On this path CDR_LOCK ends only after four words in a row with the loop locked and a good eye, and those words count toward DECISION_DIRECTED's eight. While the loop is locked and two words in a row have a bad eye, the code steps on, because half a UI from the lock the detector's sign flips at random and looks like lock. With the held code near the lock the exit takes 25 to 26 words (README, Sequencer).

The idle-exit path has its own time-outs, 40 words of CDR_LOCK and 12 of DECISION_DIRECTED (TIMEOUT_WARM, 0x1B). Either falls back once to a cold CDR_LOCK and TRAIN with the initial taps, and STATUS bit 7 falls. No flag is set. The lock centring keeps its centre through the fallback, and the training after it skips CENTRE. A fallback comes at most 58 words (928 ns) after ``link_en`` rises, and the cold path after it took 53 to 54 words on the model, so a fallback ends within the 2 us training time as long as the far end sends PRBS7 from the exit on. Longer warm time-outs let a larger phase error lock without a fallback, but every word added to them comes off the cold path's share of the 2 us. A time-out after the fallback ends in OFF with the flag, as on a cold start.

In IDLE the front end draws 3.7 to 4.2 mA from its supplies and 1.2 to 1.7 mA from ``refp`` over the three corners, most of it in the interpolators and the clock buffers, which keep ck[3:0] running for the logic (bench ``idle``, CI run at 9b42a87). On transistors at tt, with the codes that the logic held on the model and ``en_clk`` three words after ``en_afe``, the first of 127 error-free bits came 49.3 ns after ``en_afe`` (CI run at cf6f1e9). The codes were held there, so that figure leaves out the phase re-lock that the model's idle-exit time contains.

Special cases
-------------

Time-out
~~~~~~~~

A time-out on the cold path sets STATUS bit 3 and ``timeout`` and returns the lane to OFF, where it waits for ``link_en`` low or a restart. Polling STATUS during training shows which state timed out, as the last state before OFF.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - State timed out
     - Likely cause
   * - BIAS_SETTLE
     - ``cm_valid`` never came.
   * - CDR_LOCK
     - The far end is absent, silent or off frequency.
   * - TRAIN
     - The far end does not send PRBS7, or the channel lies beyond the FFE's reach, as in the logic bench's case of a pulse stretched four times.
   * - DECISION_DIRECTED
     - The eye after training is too small for eight good words in a row.

We recover as follows. The chip checks the far end and ``cm_valid``, then writes CONTROL (0x00) bit 1, which restarts the sequencer in OFF, clears the flag and starts a cold start at once if ``link_en`` is high. Lowering and raising ``link_en`` also starts again, but the flag then stays set until STATUS bit 3 is written with 1. A second time-out in a row points to the channel or the far end rather than to the lane.

A restart always trains from cold with the initial taps, and includes the ``cm_valid`` wait, which passes at once if ``cm_valid`` is still high.

Loss of lock in ACTIVE
~~~~~~~~~~~~~~~~~~~~~~

ACTIVE is left for CDR_LOCK with the held taps after LOSS (16) bad words in a row, or after LOOP_GAIN[15:8] (64) words of one detector sign. Quiet words count towards neither. ``rx_valid`` falls meanwhile, and the recovery follows the idle-exit path from its CDR_LOCK on, with its fallback. The payload case of the logic bench kept ACTIVE through 256 words of random data with no wrong decision. A loss of lock with payload on the line was not run, so the far end should return to PRBS7 when the lane leaves ACTIVE.

Reset and ``link_en`` during training
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``link_en`` low in a timed state of a cold start returns the lane to OFF without a flag. A reset in TRAIN returns every register and the taps to their reset values, and the logic bench's case trained again from cold after it.

PRBS test mode
~~~~~~~~~~~~~~

With the far end sending PRBS7 in ACTIVE, writing 0x0011 to CONTROL sets the test mode and clears ERRORS (0x11) in one access. The checker seeds itself from seven decisions, verifies them over the next word and then counts every wrong decision while it is locked (STATUS bit 5). A word with eight wrong decisions or more makes it seed again, so a high error rate shows as bit 5 falling as well as in the count. ERRORS saturates at 65,535 and is cleared by CONTROL bit 4. CONTROL holds the override enables too, so a write to it must carry their intended values. The counter's gating and clearing are tested on the checker alone (``tests/test_rtl_logic.py``). The logic bench does not run the test mode.

Outside the test mode the checker counts nothing, so payload in ACTIVE never registers as errors.

Overrides
~~~~~~~~~

For bring-up the taps and the phase can be forced. CONTROL bit 3 applies the four tap override values at once and stops the adaptation, which resumes from its own taps on release. CONTROL bit 2 sets PHASE[6:0] as a target, which the applied code approaches one step per word, and on release the code walks back to the loop's own code, again one step per word. The logic bench's override case moved the code from 5 to 15 and back, one step a word both times.
