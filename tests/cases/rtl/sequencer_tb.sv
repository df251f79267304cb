`timescale 1ps/1ps

module sequencer_tb;

  logic        word_clk;
  logic        rst_n;
  logic        link_en, cm_valid, restart, clear_timeout, quiet;
  logic        loop_locked, loop_stuck, reference_lock, reference_clean, eye_good;
  logic        centre_enable, centre_restart, centred;
  logic [2:0]  state;
  logic        en_afe, en_clk, timeout, warm, lms_enable, lms_train, load_initial;
  logic        loop_update, loop_fast, loop_rotate, loop_search, clear_rate, clear_lock, hold_rate;
  logic        hold;
  int          bias_words, timeout_bias, timeout_cdr, timeout_train, timeout_dd;
  int          warm_bias_words, timeout_warm_cdr, timeout_warm_dd;
  int          train_words, dd_words, loss_words;

  rx_sequencer dut (
    .word_clk        (word_clk),
    .rst_n           (rst_n),
    .link_en         (link_en),
    .cm_valid        (cm_valid),
    .restart         (restart),
    .clear_timeout   (clear_timeout),
    .quiet           (quiet),
    .loop_locked     (loop_locked),
    .loop_stuck      (loop_stuck),
    .reference_lock  (reference_lock),
    .reference_clean (reference_clean),
    .eye_good        (eye_good),
    .centre_enable   (centre_enable),
    .centre_restart  (centre_restart),
    .centred         (centred),
    .bias_words      (8'(bias_words)),
    .warm_bias_words (8'(warm_bias_words)),
    .timeout_bias    (16'(timeout_bias)),
    .timeout_cdr     (16'(timeout_cdr)),
    .timeout_train   (16'(timeout_train)),
    .timeout_dd      (16'(timeout_dd)),
    .timeout_warm_cdr (8'(timeout_warm_cdr)),
    .timeout_warm_dd (8'(timeout_warm_dd)),
    .train_words     (8'(train_words)),
    .dd_words        (8'(dd_words)),
    .loss_words      (8'(loss_words)),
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
    .hold_rate       (hold_rate)
  );

  // Input lines: thirteen 0 or 1 fields, link_en cm_valid restart
  // clear_timeout quiet loop_locked loop_stuck reference_lock
  // reference_clean eye_good centre_enable centre_restart centred. Prints
  // per word the word number, load_initial, lms_enable, loop_search,
  // loop_update and loop_fast of that word, then state, en_afe, en_clk,
  // timeout and warm after its edge, then hold_rate of that word.
  initial begin
    string name;
    int    file, status, w;
    int    v [13];
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "sequencer_tb: missing +stimulus");
    if (!$value$plusargs("bias=%d", bias_words)) bias_words = 4;
    if (!$value$plusargs("timeout_bias=%d", timeout_bias)) timeout_bias = 30;
    if (!$value$plusargs("timeout_cdr=%d", timeout_cdr)) timeout_cdr = 40;
    if (!$value$plusargs("timeout_train=%d", timeout_train)) timeout_train = 50;
    if (!$value$plusargs("timeout_dd=%d", timeout_dd)) timeout_dd = 60;
    // The idle-exit path's own lengths, apart from the cold ones above.
    if (!$value$plusargs("warm_bias=%d", warm_bias_words)) warm_bias_words = 3;
    if (!$value$plusargs("timeout_warm_cdr=%d", timeout_warm_cdr)) timeout_warm_cdr = 20;
    if (!$value$plusargs("timeout_warm_dd=%d", timeout_warm_dd)) timeout_warm_dd = 25;
    if (!$value$plusargs("train=%d", train_words)) train_words = 5;
    if (!$value$plusargs("dd=%d", dd_words)) dd_words = 3;
    if (!$value$plusargs("loss=%d", loss_words)) loss_words = 6;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "sequencer_tb: cannot open %s", name);

    word_clk = 0;
    rst_n = 0;
    {link_en, cm_valid, restart, clear_timeout, quiet, loop_locked, loop_stuck,
     reference_lock, reference_clean, eye_good, centre_enable, centre_restart, centred} = '0;
    #10 rst_n = 1;
    w = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d %d %d %d %d %d %d %d\n",
                       v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11], v[12]);
      if (status != 13) $fatal(1, "sequencer_tb: %s: bad line %0d", name, w + 1);
      {link_en, cm_valid, restart, clear_timeout, quiet, loop_locked, loop_stuck,
       reference_lock, reference_clean, eye_good, centre_enable, centre_restart, centred}
        = {v[0][0], v[1][0], v[2][0], v[3][0], v[4][0], v[5][0], v[6][0], v[7][0], v[8][0], v[9][0],
           v[10][0], v[11][0], v[12][0]};
      #5 $write("%0d %0d %0d %0d %0d %0d", w, load_initial, lms_enable, loop_search, loop_update, loop_fast);
      hold = hold_rate;
      #5 word_clk = 1;
      #10 word_clk = 0;
      $write(" %0d %0d %0d %0d %0d %0d\n", state, en_afe, en_clk, timeout, warm, hold);
      w++;
    end
    $finish;
  end

endmodule
