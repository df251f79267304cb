# Register map

The register block sits in the word-clock domain (62.5 MHz). An access is one `word_clk` cycle with `reg_en` high, a write when `reg_we` is also high, and `reg_rdata` holds the read value from the following cycle until the next access. Unused bits read as zero and ignore writes, and an address that is not listed reads as zero.

Times and lengths are counted in words of 16 ns. Taps are 6-bit two's complement. Phase codes are 0 to 127 at 32 steps per UI, and a larger code samples later.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | 0 | RW | PRBS test mode: the checker counts errors only while set |
| | | 1 | 0 | W | Restart: sequencer to OFF, clears the time-out flag and the wait for `link_en` low, then starts cold if `link_en` is high. Reads as 0 |
| | | 2 | 0 | RW | Phase override enable |
| | | 3 | 0 | RW | Tap override enable |
| | | 4 | 0 | W | Clear the error counter. Reads as 0 |
| 0x01 | STATUS | 2:0 | 0 | R | Sequencer state: OFF 0, BIAS_SETTLE 1, CDR_LOCK 2, TRAIN 3, DECISION_DIRECTED 4, ACTIVE 5, IDLE 6 |
| | | 3 | 0 | R, W1C | Time-out: a time-out ended training on the cold path. Sticky, cleared by writing 1 or by a restart |
| | | 4 | 0 | R | Phase loop locked: four reversals of the detector's sign without a run of 16 words of one sign |
| | | 5 | 0 | R | PRBS7 checker locked |
| | | 6 | 0 | R | Quiet line in the current word |
| | | 7 | 0 | R | On the idle-exit path with the fallback to cold training still unused |
| 0x02 | TAP_PRE | 5:0 | 0 | RW | Override value of the pre-cursor tap |
| | | 13:8 | 0 | R | Applied pre-cursor tap |
| 0x03 | TAP_MAIN | 5:0 | 16 | RW | Override value of the main tap |
| | | 13:8 | 16 | R | Applied main tap |
| 0x04 | TAP_POST1 | 5:0 | 0 | RW | Override value of the first post-cursor tap |
| | | 13:8 | 0 | R | Applied first post-cursor tap |
| 0x05 | TAP_POST2 | 5:0 | 0 | RW | Override value of the second post-cursor tap |
| | | 13:8 | 0 | R | Applied second post-cursor tap |
| 0x06 | PHASE | 6:0 | 0 | RW | Phase override target |
| | | 14:8 | 0 | R | Applied phase code of the I interpolator |
| 0x07 | LMS_STEP | 5:0 | 10 | RW | A tap steps by one LSB when the sum of its 31 sign products in a word exceeds this count |
| | | 10:8 | 0 | RW | Adaptation only in every 2^n-th word |
| 0x08 | LMS_TARGET | 9:0 | 80 | RW | Target amplitude of the equaliser output at the decisions, in units of the equaliser sum |
| 0x09 | INITIAL_TAP | 5:0 | 16 | RW | Main tap for a cold start, the other taps start at 0 |
| 0x0A | LOOP_GAIN | 3:0 | 5 | RW | Agreeing words of the detector before one step outside CDR_LOCK |
| | | 7:4 | 4 | RW | Integral gain outside ACTIVE, in 1/1024 step per word per word |
| | | 15:8 | 64 | RW | Words of one detector sign in ACTIVE that mean loss of lock |
| 0x0B | BIAS_LENGTH | 7:0 | 5 | RW | Words in BIAS_SETTLE before the sampling clocks start, which covers a front-end wake-up of up to 48 ns with two words to spare. Values below 2 act as 2 |
| 0x0C | TIMEOUT_BIAS | 15:0 | 65535 | RW | Time-out of BIAS_SETTLE, which covers the wait for `cm_valid` on a cold start |
| 0x0D | TIMEOUT_CDR | 15:0 | 128 | RW | Time-out of CDR_LOCK |
| 0x0E | TIMEOUT_TRAIN | 15:0 | 512 | RW | Time-out of TRAIN |
| 0x0F | TIMEOUT_DD | 15:0 | 128 | RW | Time-out of DECISION_DIRECTED |
| 0x10 | QUIET | 5:0 | 4 | RW | A word with fewer decision transitions than this is quiet |
| | | 10:8 | 1 | RW | A word is good when at most this many of its samples 0, 5, 10 .. 30 have an equaliser output below half the target |
| 0x11 | ERRORS | 15:0 | 0 | R | Checker errors in PRBS test mode, saturating |
| 0x12 | LOCK_WORDS | 7:0 | 32 | RW | Error-free words against the PRBS7 reference that end TRAIN |
| | | 15:8 | 8 | RW | Good words in a row that end DECISION_DIRECTED |
| 0x13 | LOSS | 7:0 | 16 | RW | Words in ACTIVE that are not good, in a row, that mean loss of lock |
| 0x14 | RATE | 15:0 | 0 | R | Integral rate of the phase loop in 1/1024 step per word, two's complement |
| 0x15 | TRACK_GAIN | 3:0 | 1 | RW | Integral gain in ACTIVE |
| 0x16 | LOCK_OFFSET | 7:0 | 5 | RW | Detector sum, two's complement, at which the phase loop settles. A positive value locks earlier than h(-1) = h(+1) |

## Lock offset

The Mueller-Muller zero (h(-1) = h(+1) on the unequalised pulse) lies 40 to 100 ps after the centre of the bathtub in the model at tt, ss and ff, close to its right-hand edge. The loop therefore settles where the detector's word sum equals LOCK_OFFSET, and a positive value moves the lock earlier. The sum comes from 3-bit codes and moves in steps of 2, so its response to phase is far from linear: a value of a few units moves the lock by two to nine interpolator steps, depending on where the thresholds lie. The default of 5 keeps the lock within 55 ps of the bathtub's centre in the model at all three corners.

## Overrides

A tap override applies its four values at once while CONTROL bit 3 is set. The adaptation stops meanwhile and continues from its own taps on release.

A phase override is a target. The applied code moves one step per word the short way round to it, so the interpolator lines never change by more than one line a word. The phase loop holds its own code through the override, and on release the applied code walks back to that code, again one step per word, before the loop moves again.

## Sequencer

The cold path is OFF, BIAS_SETTLE, CDR_LOCK, TRAIN, DECISION_DIRECTED, ACTIVE. A time-out on it sets the time-out flag and returns to OFF, where the lane waits for `link_en` low or a restart. With `link_en` low in ACTIVE, the adaptation and the loop freeze for one word, then IDLE drops `en_clk` and one word later `en_afe`. The taps are held and the phase code keeps turning at the held integral rate. With `link_en` high again the lane goes through BIAS_SETTLE, CDR_LOCK with the held codes and a short DECISION_DIRECTED check to ACTIVE. On this path CDR_LOCK ends only after four words in a row with the loop locked and a good word, because half a UI from the lock the detector's sign flips at random and looks like lock. While the loop is locked and the word is bad (and not quiet) the code steps up one step a word, which carries it off that unstable zero. A time-out on that path falls back once to a cold CDR_LOCK and TRAIN with the initial taps. ACTIVE is left for CDR_LOCK with the held taps on loss of lock (LOSS bad words in a row, or the detector stuck at one sign), and quiet words count towards neither.
