`timescale 1ps/1ps

module phase_loop_tb;

  logic               word_clk;
  logic               rst_n;
  logic signed [9:0]  timing_error;
  logic               update, rotate, fast, clear_rate, clear_lock, search, load_rate, filtered, coarse;
  logic               step_up, step_down, locked, stuck;
  logic signed [10:0] rate;
  int                 agree_words, integral_gain, stuck_words, held_rate, settle;

  rx_phase_loop dut (
    .word_clk      (word_clk),
    .rst_n         (rst_n),
    .error         (timing_error),
    .update        (update),
    .rotate        (rotate),
    .fast          (fast),
    .filtered      (filtered),
    .coarse        (coarse),
    .settle        (1'(settle)),
    .search        (search),
    .clear_rate    (clear_rate),
    .clear_lock    (clear_lock),
    .load_rate     (load_rate),
    .held_rate     (11'(held_rate)),
    .agree_words   (4'(agree_words)),
    .integral_gain (4'(integral_gain)),
    .stuck_words   (8'(stuck_words)),
    .step_up       (step_up),
    .step_down     (step_down),
    .rate          (rate),
    .locked        (locked),
    .stuck         (stuck)
  );

  // Input lines: detector sum (decimal) and flags update rotate fast
  // clear_rate clear_lock search load_rate filtered coarse, where load_rate
  // loads the +held rate. Prints per word the step of that word (+1, -1 or
  // 0), then the rate, locked and stuck after its edge.
  initial begin
    string name, line;
    int    file, status, w, value, u, r, f, cr, cl, sr, lr, fi, co;
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "phase_loop_tb: missing +stimulus");
    if (!$value$plusargs("agree=%d", agree_words)) agree_words = 5;
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    if (!$value$plusargs("gain=%d", integral_gain)) integral_gain = 4;
    if (!$value$plusargs("stuck=%d", stuck_words)) stuck_words = 64;
    if (!$value$plusargs("held=%d", held_rate)) held_rate = 0;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "phase_loop_tb: cannot open %s", name);

    word_clk = 0;
    rst_n = 0;
    timing_error = '0;
    {update, rotate, fast, clear_rate, clear_lock, search, load_rate, filtered, coarse} = '0;
    #10 rst_n = 1;
    w = 0;
    while ($fgets(line, file)) begin
      status = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d", value, u, r, f, cr, cl, sr, lr, fi, co);
      if (status != 10) $fatal(1, "phase_loop_tb: %s: bad line %0d", name, w + 1);
      timing_error = 10'(value);
      {update, rotate, fast, clear_rate, clear_lock, search, load_rate, filtered, coarse}
        = {u[0], r[0], f[0], cr[0], cl[0], sr[0], lr[0], fi[0], co[0]};
      #5 $write("%0d %0d", w, step_up ? 1 : step_down ? -1 : 0);
      #5 word_clk = 1;
      #10 word_clk = 0;
      $write(" %0d %0d %0d\n", rate, locked, stuck);
      w++;
    end
    $finish;
  end

endmodule
