// Phase loop filter with proportional and integral paths and gear shifting.
module rx_phase_loop (
  input  logic               word_clk,
  input  logic               rst_n,
  input  logic signed [9:0]  error,            // detector sum of this word
  input  logic               update,           // detector may move the loop this word
  input  logic               rotate,           // held rate turns the code this word
  input  logic               fast,             // one step per word on the detector's sign
  input  logic               filtered,         // slow gear on the detector's sum over words, in ACTIVE and CENTRE
  input  logic               coarse,           // a limit of AGREE_WORDS, so the loop follows the centring's sides
  input  logic               settle,           // the fast gear stops at the sign's first turn and steps back
  input  logic               search,           // one step up per word, whatever the detector says
  input  logic               clear_rate,
  input  logic               clear_lock,
  input  logic               load_rate,        // idle entry: the integral takes the held rate
  input  logic signed [10:0] held_rate,
  input  logic [3:0]         agree_words,      // agreeing words before a slow step
  input  logic [3:0]         integral_gain,    // rate LSBs per word
  input  logic [7:0]         stuck_words,      // words of one sign that mean loss of lock
  output logic               step_up,
  output logic               step_down,
  output logic signed [10:0] rate,             // steps per word, 10 fractional bits
  output logic               locked,
  output logic               stuck
);

  localparam int LOCK_REVERSALS = 4;
  localparam int SLEW_WORDS     = 16;          // longer runs of one sign mean the loop still slews
  localparam int BACK_STEPS     = 3;           // the fast gear's overshoot when the sign first turns, less the turning step
  localparam int HOLD_WORDS     = 5;           // words before the detector sees a step
  localparam int SLEW_SUM_WORDS = 4;           // a filtered step this soon after the hold is a slewing one

  logic              positive, negative;
  logic              last_positive;            // sign of the last word with a nonzero sum
  logic [3:0]        agree;
  logic [3:0]        agree_now;                // agreeing words including this one
  logic [7:0]        run;
  logic [2:0]        reversals;
  logic signed [1:0] proportional;
  logic signed [1:0] integral;
  logic signed [10:0] phase;                   // fraction of a step, 10 fractional bits
  logic signed [11:0] phase_sum;
  logic signed [12:0] rate_sum;
  logic signed [2:0]  step;
  logic [1:0]         back;                    // steps still to take back after the first turn
  logic               back_up;
  logic               turned;                  // this word's sign differs from the last one seen since CDR_LOCK began
  logic signed [13:0] filter_sum;              // detector sums since the last filtered step
  logic signed [13:0] filter_next;
  logic signed [13:0] filter_limit;
  logic [2:0]         hold;                    // words until the detector sees the last step
  logic signed [1:0]  filter_step;
  logic signed [1:0]  last_step;               // direction of the last filtered step
  logic [4:0]         same_steps;              // slewing filtered steps in one direction in a row
  logic [2:0]         summed;                  // words summed since the hold ended

  assign positive = error > 0;
  assign negative = error < 0;

  // PROPORTIONAL PATH
  // The detector sees a code change four to five words later, so in the
  // slow gear a step needs more agreeing words than that to avoid hunting.
  // The fast gear hunts over about as many codes as that delay. With
  // settle it steps every word only until the sign first turns, by which
  // time the code has passed the lock by about the delay, then takes those
  // steps back without waiting for the detector and goes on in the slow
  // gear, so the lock test's four reversals come sooner.
  assign turned = (positive || negative) && positive != last_positive && run != 8'd0;

  // FILTERED GEAR
  // In ACTIVE the slow gear sums the detector over words and steps once the
  // sum passes eight times AGREE_WORDS, then waits until the detector has
  // seen the step. The word sums carry the pattern's own spread (about four
  // units rms at the lock against about one and a half units a code), so
  // counting agreeing signs stepped on runs of pattern noise and dithered
  // the code over three to four steps. The lock centring runs on the same
  // gear, because the sum's zero and the sign's zero lie up to several
  // codes apart.
  assign filter_limit = coarse ? $signed({10'd0, agree_words}) : $signed({7'd0, agree_words, 3'd0});
  assign filter_next  = filter_sum + 14'(error);

  always_comb begin
    filter_step = '0;
    if (update && filtered && !fast && !search && hold == '0) begin
      if (filter_next > filter_limit)       filter_step = 2'sd1;
      else if (filter_next < -filter_limit) filter_step = -2'sd1;
    end
  end

  always_comb begin
    agree_now = positive != last_positive ? 4'd1 : agree + {3'd0, agree != 4'hf};
    proportional = '0;
    if (search)
      proportional = 2'sd1;
    else if (filtered && !fast)
      proportional = filter_step;
    else if (update && fast && back != 2'd0)
      proportional = back_up ? 2'sd1 : -2'sd1;
    else if (update && (positive || negative)
             && (fast && (!settle || reversals == '0) || agree_now >= agree_words))
      proportional = positive ? 2'sd1 : -2'sd1;
  end

  // INTEGRAL PATH
  always_comb begin
    rate_sum = 13'(rate);
    if (filtered && !fast) begin
      if (filter_step == 2'sd1)  rate_sum = rate_sum + 13'(integral_gain);
      if (filter_step == -2'sd1) rate_sum = rate_sum - 13'(integral_gain);
    end else begin
      if (update && positive) rate_sum = rate_sum + 13'(integral_gain);
      if (update && negative) rate_sum = rate_sum - 13'(integral_gain);
    end
    if (rate_sum > 13'sd1023)  rate_sum = 13'sd1023;
    if (rate_sum < -13'sd1023) rate_sum = -13'sd1023;
  end

  // PHASE ACCUMULATOR
  // The rate and the proportional step share one step per word, so a step
  // of both in the same direction loses one of them.
  always_comb begin
    phase_sum = 12'(phase) + (rotate ? 12'(rate) : 12'sd0);
    integral  = '0;
    if (phase_sum >= 12'sd1024)  integral = 2'sd1;
    if (phase_sum <= -12'sd1024) integral = -2'sd1;
    step = 3'(proportional) + 3'(integral);
  end

  assign step_up   = step > 0;
  assign step_down = step < 0;

  // LOOP STATE
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      rate          <= '0;
      phase         <= '0;
      agree         <= '0;
      last_positive <= 1'b0;
      run           <= '0;
      reversals     <= '0;
      back          <= '0;
      back_up       <= 1'b0;
      filter_sum    <= '0;
      hold          <= '0;
      last_step     <= '0;
      same_steps    <= '0;
      summed        <= '0;
    end else begin
      if (!filtered || coarse || fast || search || clear_lock) begin
        last_step  <= '0;
        same_steps <= '0;
        summed     <= '0;
      end else if (filter_step != 2'sd0) begin
        last_step  <= filter_step;
        summed     <= '0;
        if (summed >= 3'(SLEW_SUM_WORDS))
          same_steps <= '0;
        else
          same_steps <= filter_step == last_step ? same_steps + {4'd0, same_steps != 5'h1f} : 5'd1;
      end else if (update && hold == '0 && summed != 3'd7) begin
        summed <= summed + 3'd1;
      end

      if (!filtered || fast || search || clear_lock) begin
        filter_sum <= '0;
        hold       <= '0;
      end else if (filter_step != 2'sd0) begin
        filter_sum <= '0;
        hold       <= 3'(HOLD_WORDS);
      end else if (update) begin
        if (hold != '0) hold <= hold - 3'd1;
        else            filter_sum <= filter_next;
      end

      if (clear_rate) begin
        rate  <= '0;
        phase <= '0;
      end else begin
        rate  <= load_rate ? held_rate : 11'(rate_sum);
        phase <= 11'(phase_sum - 12'(integral) * 12'sd1024);
      end

      if (update && back != 2'd0) back <= back - 2'd1;
      if (update && fast && settle && !search && turned && reversals == '0) begin
        back    <= 2'(BACK_STEPS);
        back_up <= positive;
      end

      if (update && (positive || negative)) begin
        agree <= proportional != 0 ? 4'd0 : agree_now;
        if (turned) begin
          run       <= 8'd1;
          reversals <= reversals + {2'd0, reversals != 3'(LOCK_REVERSALS)};
        end else begin
          run <= run + {7'd0, run != 8'hff};
          if (run >= 8'(SLEW_WORDS)) reversals <= '0;
        end
        last_positive <= positive;
      end else if (update && run != 8'd0) begin
        // At ff most words at the lock sum to the offset exactly, with nonzero
        // sums of mostly one sign, so a word that balances also counts as a
        // reversal; otherwise the lock test waited out the warm time-outs.
        run       <= 8'd1;
        reversals <= reversals + {2'd0, reversals != 3'(LOCK_REVERSALS)};
      end

      if (clear_lock || !fast) back <= '0;
      if (clear_lock) begin
        reversals <= '0;
        run       <= '0;
      end
    end
  end

  assign locked = reversals == 3'(LOCK_REVERSALS);
  // The word sums' median and mean differ at some locks, and the integral
  // path settles through steps of one direction, so in the filtered gear one
  // sign can last longer than STUCK_WORDS while the loop holds. There a loss
  // of lock is a run of steps one way that each passed the limit within a
  // few words of the hold, an eighth as many as STUCK_WORDS.
  assign stuck  = filtered && !fast ? {3'd0, same_steps} >= {3'd0, stuck_words[7:3]} && stuck_words[7:3] != '0
                                    : run >= stuck_words;

endmodule
