`timescale 1ps/1ps

module rate_hold_tb;

  logic               word_clk;
  logic               rst_n;
  logic               clear, active, measure, step_up, step_down;
  logic signed [10:0] rate, held_rate;
  logic [2:0]         span;

  rx_rate_hold dut (
    .word_clk  (word_clk),
    .rst_n     (rst_n),
    .clear     (clear),
    .active    (active),
    .measure   (measure),
    .step_up   (step_up),
    .step_down (step_down),
    .rate      (rate),
    .held_rate (held_rate),
    .span      (span)
  );

  // Input lines: flags clear active measure step_up step_down, then the
  // loop's integral rate (decimal, two's complement). Prints per word the
  // word number, then the held rate and the span after its edge.
  initial begin
    string name;
    int    file, status, w, c, a, m, u, d, value;
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "rate_hold_tb: missing +stimulus");
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "rate_hold_tb: cannot open %s", name);

    word_clk = 0;
    rst_n = 0;
    {clear, active, measure, step_up, step_down} = '0;
    rate = '0;
    #10 rst_n = 1;
    w = 0;
    while (!$feof(file)) begin
      status = $fscanf(file, "%d %d %d %d %d %d\n", c, a, m, u, d, value);
      if (status != 6) $fatal(1, "rate_hold_tb: %s: bad line %0d", name, w + 1);
      {clear, active, measure, step_up, step_down} = {c[0], a[0], m[0], u[0], d[0]};
      rate = 11'(value);
      #10 word_clk = 1;
      #10 word_clk = 0;
      $write("%0d %0d %0d\n", w, held_rate, span);
      w++;
    end
    $finish;
  end

endmodule
