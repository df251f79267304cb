`timescale 1ps/1ps

module phase_loop_tb;

  logic               word_clk;
  logic               rst_n;
  logic signed [9:0]  timing_error;
  logic               update, rotate, fast, clear_rate, clear_lock, search;
  logic               step_up, step_down, locked, stuck;
  logic signed [10:0] rate;
  int                 agree_words, integral_gain, stuck_words;

  rx_phase_loop dut (
    .word_clk      (word_clk),
    .rst_n         (rst_n),
    .error         (timing_error),
    .update        (update),
    .rotate        (rotate),
    .fast          (fast),
    .search        (search),
    .clear_rate    (clear_rate),
    .clear_lock    (clear_lock),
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
  // clear_rate clear_lock search. Prints per word the step of that word (+1, -1 or
  // 0), then the rate, locked and stuck after its edge.
  initial begin
    string name;
    int    file, status, w, value, u, r, f, cr, cl, sr;
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "phase_loop_tb: missing +stimulus");
    if (!$value$plusargs("agree=%d", agree_words)) agree_words = 5;
    if (!$value$plusargs("gain=%d", integral_gain)) integral_gain = 4;
    if (!$value$plusargs("stuck=%d", stuck_words)) stuck_words = 64;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "phase_loop_tb: cannot open %s", name);

    word_clk = 0;
    rst_n = 0;
    timing_error = '0;
    {update, rotate, fast, clear_rate, clear_lock, search} = '0;
    #10 rst_n = 1;
    w = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d %d\n", value, u, r, f, cr, cl, sr);
      if (status != 7) $fatal(1, "phase_loop_tb: %s: bad line %0d", name, w + 1);
      timing_error = 10'(value);
      {update, rotate, fast, clear_rate, clear_lock, search} = {u[0], r[0], f[0], cr[0], cl[0], sr[0]};
      #5 $write("%0d %0d", w, step_up ? 1 : step_down ? -1 : 0);
      #5 word_clk = 1;
      #10 word_clk = 0;
      $write(" %0d %0d %0d\n", rate, locked, stuck);
      w++;
    end
    $finish;
  end

endmodule
