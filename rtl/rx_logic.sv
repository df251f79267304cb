// Receive lane logic: data path, adaptation, phase loop, sequencer and registers.
module rx_logic (
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [3:0]  ck,               // ck[3] clocks no flop here, its capture branch does
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic [3:0]  ck_capture,
  input  logic        rst_n,
  input  logic [6:0]  d0,
  input  logic [6:0]  d1,
  input  logic [6:0]  d2,
  input  logic [6:0]  d3,
  output logic        en_afe,
  output logic        en_clk,
  output logic [1:0]  pi_quad_i,
  output logic [30:0] pi_weight_i,
  output logic [1:0]  pi_quad_q,
  output logic [30:0] pi_weight_q,
  input  logic        link_en,
  input  logic        cm_valid,
  input  logic        reg_en,
  input  logic        reg_we,
  input  logic [7:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        word_clk,
  output logic [31:0] rx_data,
  output logic        rx_valid,
  output logic [2:0]  state,
  output logic [6:0]  phase_code,
  output logic [5:0]  tap_pre,
  output logic [5:0]  tap_main,
  output logic [5:0]  tap_post1,
  output logic [5:0]  tap_post2,
  output logic        timeout
);

  localparam logic [2:0] ACTIVE = 3'd5;
  localparam logic [2:0] CENTRE = 3'd7;

  logic [2:0]              rst_n_ck;       // ck[3] clocks only a capture flop
  logic                    rst_n_word_rise;
  logic [3:0]              rst_n_capture;
  logic                    rst_n_word;
  logic [1:0]              link_en_sync, cm_valid_sync;
  logic [3:0][6:0]         group;

  logic [31:0][2:0]        word_code;
  logic [31:0]             decision;
  logic [31:0][2:0]        code;
  logic [31:0][10:0]       y;
  logic                    reference_lock;
  logic [31:0]             reference;
  logic [5:0]              word_errors;
  logic [15:0]             error_count;

  logic signed [9:0]       timing_error;
  logic                    quiet, quiet_ahead;
  logic [2:0]              small_count;
  logic [3:0][5:0]         lms_tap;
  logic [3:0][5:0]         tap;
  logic                    step_up, step_down, tracking;
  logic signed [10:0]      rate, held_rate;
  logic [2:0]              rate_span;
  logic                    hold_rate, settle_lock, fell_back;
  logic                    loop_locked, loop_stuck;

  logic                    warm, lms_enable, lms_train, load_initial;
  logic                    loop_update, loop_fast, loop_rotate, loop_search, clear_rate, clear_lock;

  logic                    prbs_mode, restart, clear_errors, clear_timeout;
  logic                    phase_override, tap_override;
  logic [3:0][5:0]         tap_value;
  logic [6:0]              phase_value;
  logic [5:0]              lms_threshold, initial_main, min_transitions;
  logic [2:0]              eye_limit;
  logic [2:0]              lms_divider;
  logic [5:0]              lms_active_threshold;
  logic [2:0]              lms_active_divider;
  logic [9:0]              lms_target;
  logic [3:0]              agree_words, integral_gain, tracking_gain;
  logic signed [7:0]       lock_offset, detector_offset, centre;
  logic                    centred, centre_enable, centre_restart;
  logic [3:0]              centre_step, centre_turns;
  logic [2:0]              centre_length;
  logic [7:0]              centre_hysteresis;
  logic [7:0]              stuck_words, bias_words, warm_bias_words, train_words, dd_words, loss_words;
  logic [15:0]             timeout_bias, timeout_cdr, timeout_train, timeout_dd;
  logic [7:0]              timeout_warm_cdr, timeout_warm_dd;

  // RESETS
  for (genvar k = 0; k < 3; k++) begin : g_reset_ck
    rx_reset_sync u_reset_sync (.clk(ck[k]), .rst_n(rst_n), .rst_n_sync(rst_n_ck[k]));
  end

  for (genvar k = 0; k < 4; k++) begin : g_reset_capture
    rx_reset_sync u_reset_sync (.clk(ck_capture[k]), .rst_n(rst_n), .rst_n_sync(rst_n_capture[k]));
  end

  rx_reset_sync u_reset_sync_word (.clk(word_clk), .rst_n(rst_n), .rst_n_sync(rst_n_word_rise));

  // The word domain's reset is released on word_clk's falling edge, half a
  // word ahead of its flops' next rising edge. Released on the rising edge,
  // its removal check across the reset's fanout came within 5 ps of failing
  // at the fast corner, and the clock tree's placement sets that margin.
  always_ff @(negedge word_clk or negedge rst_n) begin
    if (!rst_n) rst_n_word <= 1'b0;
    else        rst_n_word <= rst_n_word_rise;
  end

  // CHIP INPUTS
  // link_en and cm_valid come from outside the recovered clock's domain.
  always_ff @(posedge word_clk or negedge rst_n_word) begin
    if (!rst_n_word) begin
      link_en_sync  <= '0;
      cm_valid_sync <= '0;
    end else begin
      link_en_sync  <= {link_en_sync[0], link_en};
      cm_valid_sync <= {cm_valid_sync[0], cm_valid};
    end
  end

  // CAPTURE AND RETIMING
  rx_capture u_capture (
    .ck            (ck[2:0]),
    .ck_capture    (ck_capture),
    .rst_n         (rst_n_ck),
    .rst_n_capture (rst_n_capture),
    .d0            (d0),
    .d1            (d1),
    .d2            (d2),
    .d3            (d3),
    .group         (group)
  );

  // DECISIONS
  rx_decision_path u_decision_path (
    .ck0          (ck[0]),
    .rst_n_ck0    (rst_n_ck[0]),
    .rst_n_word   (rst_n_word),
    .group        (group),
    .tap_pre      (tap[0]),
    .tap_main     (tap[1]),
    .tap_post1    (tap[2]),
    .tap_post2    (tap[3]),
    .count_enable (prbs_mode),
    .clear_errors (clear_errors),
    .word_clk     (word_clk),
    .word_code    (word_code),
    .decision     (decision),
    .code         (code),
    .y            (y),
    .lock         (reference_lock),
    .reference    (reference),
    .word_errors  (word_errors),
    .error_count  (error_count)
  );

  // WORD MEASURES
  // The detector and the quiet flag work on the ADC codes of the word
  // register, ahead of the FFE, and both speak of the same word.
  rx_mm_detector u_mm_detector (
    .word_clk (word_clk),
    .rst_n    (rst_n_word),
    .code     (word_code),
    .offset   (detector_offset),
    .error    (timing_error)
  );

  rx_quiet_detector u_quiet_detector (
    .word_clk        (word_clk),
    .rst_n           (rst_n_word),
    .code            (word_code),
    .min_transitions (min_transitions),
    .quiet           (quiet),
    .quiet_ahead     (quiet_ahead)
  );

  // TAP ADAPTATION
  // The adaptation also stops for a word whose codes alone are quiet, a word
  // ahead of the quiet flag, so that the step held back from the word in
  // which the far end falls quiet is dropped before it lands.
  rx_lms u_lms (
    .word_clk      (word_clk),
    .rst_n         (rst_n_word),
    .y             (y),
    .decision      (decision),
    .code          (code),
    .reference     (reference),
    .use_reference (lms_train),
    .enable        (lms_enable && !quiet && !quiet_ahead && !tap_override),
    .load_initial  (load_initial),
    .initial_main  (initial_main),
    .target        (lms_target),
    .threshold     (state == ACTIVE ? lms_active_threshold : lms_threshold),
    .divider       (state == ACTIVE ? lms_active_divider : lms_divider),
    .tap_pre       (lms_tap[0]),
    .tap_main      (lms_tap[1]),
    .tap_post1     (lms_tap[2]),
    .tap_post2     (lms_tap[3]),
    .small_count   (small_count)
  );

  // LOCK CENTRING
  rx_lock_centre u_lock_centre (
    .word_clk   (word_clk),
    .rst_n      (rst_n_word),
    .code       (word_code),
    .enable     (state == CENTRE && !quiet && !phase_override),
    .load       (load_initial && !fell_back || centre_restart),
    .start      (lock_offset),
    .step       (centre_step),
    .length     (centre_length),
    .hysteresis (centre_hysteresis),
    .turns      (centre_turns),
    .offset     (detector_offset),
    .centre     (centre),
    .centred    (centred)
  );

  // Tap overrides apply at once. The adaptation stops meanwhile and goes
  // on from its own taps on release.
  assign tap = tap_override ? tap_value : lms_tap;

  // PHASE LOOP
  rx_phase_loop u_phase_loop (
    .word_clk      (word_clk),
    .rst_n         (rst_n_word),
    .error         (timing_error),
    .update        (loop_update && !quiet && tracking),
    .rotate        (loop_rotate && tracking),
    .fast          (loop_fast),
    .filtered      (state == ACTIVE || state == CENTRE),
    .coarse        (state == CENTRE && !centred),
    .settle        (settle_lock),
    .search        (loop_search && tracking),
    .clear_rate    (clear_rate),
    .clear_lock    (clear_lock),
    .load_rate     (hold_rate),
    .held_rate     (held_rate),
    .agree_words   (agree_words),
    .integral_gain (state == ACTIVE || warm ? tracking_gain : integral_gain),
    .stuck_words   (stuck_words),
    .step_up       (step_up),
    .step_down     (step_down),
    .rate          (rate),
    .locked        (loop_locked),
    .stuck         (loop_stuck)
  );

  rx_phase_code u_phase_code (
    .word_clk        (word_clk),
    .rst_n           (rst_n_word),
    .step_up         (step_up),
    .step_down       (step_down),
    .override_enable (phase_override),
    .override_code   (phase_value),
    .tracking        (tracking),
    .code            (phase_code),
    .pi_quad_i       (pi_quad_i),
    .pi_weight_i     (pi_weight_i),
    .pi_quad_q       (pi_quad_q),
    .pi_weight_q     (pi_weight_q)
  );

  // HELD RATE
  // The window measures only words on which the loop tracks data in ACTIVE,
  // with no override.
  rx_rate_hold u_rate_hold (
    .word_clk  (word_clk),
    .rst_n     (rst_n_word),
    .clear     (clear_rate),
    .active    (state == ACTIVE),
    .measure   (state == ACTIVE && loop_update && !quiet && tracking),
    .step_up   (step_up && tracking),
    .step_down (step_down && tracking),
    .rate      (rate),
    .held_rate (held_rate),
    .span      (rate_span)
  );

  // SEQUENCER
  rx_sequencer u_sequencer (
    .word_clk        (word_clk),
    .rst_n           (rst_n_word),
    .link_en         (link_en_sync[1]),
    .cm_valid        (cm_valid_sync[1]),
    .restart         (restart),
    .clear_timeout   (clear_timeout),
    .quiet           (quiet),
    .loop_locked     (loop_locked),
    .loop_stuck      (loop_stuck),
    .reference_lock  (reference_lock),
    .reference_clean (word_errors == 6'd0),
    .eye_good        (small_count <= eye_limit),
    .centre_enable   (centre_enable),
    .centre_restart  (centre_restart),
    .centred         (centred),
    .bias_words      (bias_words),
    .warm_bias_words (warm_bias_words),
    .timeout_bias    (timeout_bias),
    .timeout_cdr     (timeout_cdr),
    .timeout_train   (timeout_train),
    .timeout_dd      (timeout_dd),
    .timeout_warm_cdr (timeout_warm_cdr),
    .timeout_warm_dd (timeout_warm_dd),
    .train_words     (train_words),
    .dd_words        (dd_words),
    .loss_words      (loss_words),
    .state           (state),
    .en_afe          (en_afe),
    .en_clk          (en_clk),
    .timeout         (timeout),
    .warm            (warm),
    .lms_enable      (lms_enable),
    .lms_train       (lms_train),
    .load_initial    (load_initial),
    .loop_update     (loop_update),
    .loop_fast       (loop_fast),
    .loop_rotate     (loop_rotate),
    .loop_search     (loop_search),
    .clear_rate      (clear_rate),
    .clear_lock      (clear_lock),
    .hold_rate       (hold_rate),
    .settle_lock     (settle_lock),
    .fell_back       (fell_back)
  );

  // REGISTERS
  rx_registers u_registers (
    .word_clk        (word_clk),
    .rst_n           (rst_n_word),
    .reg_en          (reg_en),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .state           (state),
    .timeout         (timeout),
    .loop_locked     (loop_locked),
    .reference_lock  (reference_lock),
    .quiet           (quiet),
    .warm            (warm),
    .tap             (tap),
    .phase_code      (phase_code),
    .rate            (rate),
    .held_rate       (held_rate),
    .rate_span       (rate_span),
    .error_count     (error_count),
    .centred         (centred),
    .centre          (centre),
    .prbs_mode       (prbs_mode),
    .restart         (restart),
    .clear_errors    (clear_errors),
    .clear_timeout   (clear_timeout),
    .phase_override  (phase_override),
    .tap_override    (tap_override),
    .tap_value       (tap_value),
    .phase_value     (phase_value),
    .lms_threshold   (lms_threshold),
    .lms_divider     (lms_divider),
    .lms_active_threshold (lms_active_threshold),
    .lms_active_divider   (lms_active_divider),
    .lms_target      (lms_target),
    .initial_main    (initial_main),
    .agree_words     (agree_words),
    .integral_gain   (integral_gain),
    .tracking_gain   (tracking_gain),
    .lock_offset     (lock_offset),
    .centre_enable   (centre_enable),
    .centre_restart  (centre_restart),
    .centre_step     (centre_step),
    .centre_length   (centre_length),
    .centre_turns    (centre_turns),
    .centre_hysteresis (centre_hysteresis),
    .stuck_words     (stuck_words),
    .bias_words      (bias_words),
    .warm_bias_words (warm_bias_words),
    .timeout_bias    (timeout_bias),
    .timeout_cdr     (timeout_cdr),
    .timeout_train   (timeout_train),
    .timeout_dd      (timeout_dd),
    .timeout_warm_cdr (timeout_warm_cdr),
    .timeout_warm_dd (timeout_warm_dd),
    .min_transitions (min_transitions),
    .eye_limit       (eye_limit),
    .train_words     (train_words),
    .dd_words        (dd_words),
    .loss_words      (loss_words)
  );

  // OUTPUTS
  assign rx_data   = decision;
  assign rx_valid  = state == ACTIVE;
  assign tap_pre   = tap[0];
  assign tap_main  = tap[1];
  assign tap_post1 = tap[2];
  assign tap_post2 = tap[3];

endmodule
