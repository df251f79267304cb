// Wake-up and idle sequencer of the lane.
module rx_sequencer (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic        link_en,            // synchronised
  input  logic        cm_valid,           // synchronised
  input  logic        restart,            // one word, from the register block
  input  logic        clear_timeout,
  input  logic        quiet,
  input  logic        loop_locked,
  input  logic        loop_stuck,
  input  logic        reference_lock,
  input  logic        reference_clean,    // no reference error in this word
  input  logic        eye_good,
  input  logic        centre_enable,      // the lock centring runs after cold training
  input  logic        centre_restart,     // one word, from the register block
  input  logic        centred,
  input  logic [7:0]  bias_words,         // BIAS_SETTLE length, at least two words
  input  logic [7:0]  warm_bias_words,    // the same on the idle-exit path
  input  logic [15:0] timeout_bias,
  input  logic [15:0] timeout_cdr,
  input  logic [15:0] timeout_train,
  input  logic [15:0] timeout_dd,
  input  logic [7:0]  timeout_warm_cdr,   // CDR_LOCK's time-out on the idle-exit path
  input  logic [7:0]  timeout_warm_dd,    // DECISION_DIRECTED's time-out on the idle-exit path
  input  logic [7:0]  train_words,        // clean reference words that end TRAIN
  input  logic [7:0]  dd_words,           // good words that end DECISION_DIRECTED
  input  logic [7:0]  loss_words,         // bad words in ACTIVE that mean loss of lock
  output logic [2:0]  state,
  output logic        en_afe,
  output logic        en_clk,
  output logic        timeout,            // sticky
  output logic        warm,               // on the idle-exit path, fallback not used
  output logic        lms_enable,
  output logic        lms_train,
  output logic        load_initial,
  output logic        loop_update,
  output logic        loop_fast,
  output logic        loop_rotate,
  output logic        loop_search,        // step up every word, past the detector's unstable zero
  output logic        clear_rate,
  output logic        clear_lock,
  output logic        hold_rate,          // ACTIVE's last word: the loop takes the held rate for IDLE
  output logic        settle_lock,        // CDR_LOCK on the idle-exit path and in the training after its fallback
  output logic        fell_back           // the word of a fallback from the idle-exit path
);

  localparam logic [2:0] OFF               = 3'd0;
  localparam logic [2:0] BIAS_SETTLE       = 3'd1;
  localparam logic [2:0] CDR_LOCK          = 3'd2;
  localparam logic [2:0] TRAIN             = 3'd3;
  localparam logic [2:0] DECISION_DIRECTED = 3'd4;
  localparam logic [2:0] ACTIVE            = 3'd5;
  localparam logic [2:0] IDLE              = 3'd6;
  localparam logic [2:0] CENTRE            = 3'd7;
  localparam int         WARM_LOCK_WORDS   = 4;
  localparam logic [15:0] CENTRE_WORDS     = 16'd8192;  // the centring then keeps the centre it holds
  localparam logic [7:0]  CENTRED_WORDS    = 8'd192;    // the loop's integral settles at the centre

  logic [2:0]  state_next;
  logic [15:0] words;                     // words spent in this state
  logic [7:0]  run;                       // qualifying words in a row
  logic [7:0]  run_next;
  logic        blocked;                   // a cold time-out waits for link_en low or a restart
  logic        leaving;                   // ACTIVE's last word, everything frozen
  logic        warm_next, blocked_next, leaving_next, timeout_next;
  logic        timed, fallback, expired;
  logic [15:0] limit;
  logic [7:0]  length, settle;
  logic        cold_start;
  logic        bad_eye;                   // the word before had a bad eye
  logic        retrain, retrain_next;     // cold training after a fallback

  assign length = warm ? warm_bias_words : bias_words;
  assign settle = length < 8'd2 ? 8'd2 : length;

  // The idle-exit path has time-outs of its own, short enough that a
  // fallback and the cold path after it still end within the training time.
  always_comb begin
    case (state)
      BIAS_SETTLE:       limit = timeout_bias;
      CDR_LOCK:          limit = warm ? {8'd0, timeout_warm_cdr} : timeout_cdr;
      TRAIN:             limit = timeout_train;
      DECISION_DIRECTED: limit = warm ? {8'd0, timeout_warm_dd} : timeout_dd;
      default:           limit = 16'hffff;
    endcase
  end

  assign timed   = state == BIAS_SETTLE || state == CDR_LOCK || state == TRAIN
                  || state == DECISION_DIRECTED || state == CENTRE;
  assign expired = timed && words >= limit;

  // NEXT STATE
  always_comb begin
    state_next   = state;
    warm_next    = warm;
    blocked_next = blocked && link_en;
    leaving_next = 1'b0;
    timeout_next = timeout && !clear_timeout;
    retrain_next = retrain;
    run_next     = run;
    fallback     = 1'b0;

    case (state)
      OFF:
        if (link_en && !blocked) begin
          state_next = BIAS_SETTLE;
          warm_next  = 1'b0;
        end

      BIAS_SETTLE:
        if (words + 16'd1 >= {8'd0, settle} && (warm || cm_valid)) state_next = CDR_LOCK;

      // Half a UI from the lock the detector's sign flips at random, which
      // looks like lock. With held taps the eye tells the two apart, so the
      // idle-exit path also waits for a few good words in a row.
      CDR_LOCK:
        if (warm) begin
          run_next = loop_locked && eye_good ? run + {7'd0, run != 8'hff} : 8'd0;
          if (run_next >= 8'(WARM_LOCK_WORDS)) state_next = DECISION_DIRECTED;
        end else if (loop_locked) begin
          state_next = TRAIN;
        end

      TRAIN: begin
        run_next = reference_lock && reference_clean ? run + {7'd0, run != 8'hff} : 8'd0;
        if (run_next >= train_words) state_next = DECISION_DIRECTED;
      end

      // The lock centring moves the lock either side of its centre, so it
      // runs before payload, once after cold training. The idle-exit path
      // and the training after a fallback keep the centre.
      DECISION_DIRECTED: begin
        if (!quiet) run_next = eye_good ? run + {7'd0, run != 8'hff} : 8'd0;
        if (run_next >= dd_words) state_next = centre_enable && !warm && !retrain ? CENTRE : ACTIVE;
      end

      // The centre is held for CENTRED_WORDS before payload, and longer while
      // the loop still slews, because ACTIVE would take the slew for a loss
      // of lock.
      CENTRE: begin
        run_next = centred ? run + {7'd0, run != 8'hff} : 8'd0;
        if (run_next >= CENTRED_WORDS && !loop_stuck || words >= CENTRE_WORDS) state_next = ACTIVE;
      end

      ACTIVE:
        if (leaving) begin
          state_next = IDLE;
        end else if (!link_en) begin
          leaving_next = 1'b1;
        end else if (centre_restart && centre_enable) begin
          state_next = CENTRE;
        end else begin
          if (!quiet) run_next = eye_good ? 8'd0 : run + {7'd0, run != 8'hff};
          if (run_next >= loss_words || (loop_stuck && !quiet)) begin
            state_next = CDR_LOCK;
            warm_next  = 1'b1;
          end
        end

      IDLE:
        if (link_en) begin
          state_next = BIAS_SETTLE;
          warm_next  = 1'b1;
        end

      default:
        state_next = OFF;
    endcase

    // Leaving the enable low during training keeps the held codes when
    // there are any and drops to OFF otherwise.
    if (!link_en && timed)
      state_next = warm ? IDLE : OFF;
    else if (expired) begin
      if (warm) begin
        state_next   = CDR_LOCK;
        warm_next    = 1'b0;
        retrain_next = 1'b1;
        fallback     = 1'b1;
      end else begin
        state_next   = OFF;
        timeout_next = 1'b1;
        blocked_next = 1'b1;
      end
    end

    if (restart) begin
      state_next   = OFF;
      warm_next    = 1'b0;
      blocked_next = 1'b0;
      timeout_next = 1'b0;
      leaving_next = 1'b0;
    end

    if (state_next == OFF || state_next == ACTIVE) retrain_next = 1'b0;

    // The warm CDR_LOCK's locked words with a good eye count toward
    // DECISION_DIRECTED's run, which judges the same eye.
    if (state_next != state && !(warm_next && state == CDR_LOCK && state_next == DECISION_DIRECTED))
      run_next = '0;
    cold_start = state == OFF || fallback;
  end

  // CONTROLS OF THE LOOPS
  // Both loops freeze in the word that sees link_en low, and ACTIVE holds
  // one more frozen word before IDLE stops the clocks.
  always_comb begin
    // The taps rest in CENTRE, where the lock visits the edges of the eye.
    lms_enable   = link_en && !leaving && (state == DECISION_DIRECTED || state == ACTIVE
                                           || (state == TRAIN && reference_lock));
    lms_train    = state == TRAIN;
    load_initial = cold_start;
    loop_update  = link_en && !leaving && (state == CDR_LOCK || state == TRAIN
                                           || state == DECISION_DIRECTED || state == CENTRE
                                           || state == ACTIVE);
    loop_fast    = state == CDR_LOCK;
    loop_rotate  = state != OFF && !(state == BIAS_SETTLE && !warm);
    // A single bad word also comes at the true lock where the eye is small,
    // so the search waits for two in a row.
    loop_search  = link_en && state == CDR_LOCK && warm && loop_locked && !eye_good && bad_eye && !quiet;
    clear_rate   = cold_start;
    clear_lock   = state_next == CDR_LOCK && (state != CDR_LOCK || fallback);
    hold_rate    = leaving;
    settle_lock  = warm || retrain;
    fell_back    = fallback;
  end

  // STATE REGISTERS
  // The enables are flops of the next state, so they never glitch.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= OFF;
      words   <= '0;
      run     <= '0;
      warm    <= 1'b0;
      blocked <= 1'b0;
      leaving <= 1'b0;
      timeout <= 1'b0;
      bad_eye <= 1'b0;
      retrain <= 1'b0;
      en_afe  <= 1'b0;
      en_clk  <= 1'b0;
    end else begin
      state   <= state_next;
      words   <= state_next != state || fallback ? 16'd0 : words + {15'd0, words != 16'hffff};
      run     <= run_next;
      warm    <= warm_next;
      blocked <= blocked_next;
      leaving <= leaving_next;
      timeout <= timeout_next;
      bad_eye <= !eye_good && !quiet;
      retrain <= retrain_next;
      en_afe  <= state_next != OFF && !(state_next == IDLE && state == IDLE);
      en_clk  <= state_next == CDR_LOCK || state_next == TRAIN
                 || state_next == DECISION_DIRECTED || state_next == CENTRE
                 || state_next == ACTIVE;
    end
  end

endmodule
