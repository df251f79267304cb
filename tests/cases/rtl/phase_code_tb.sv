`timescale 1ps/1ps

module phase_code_tb;

  localparam int MAX_WORDS = 4096;

  logic        word_clk;
  logic        rst_n;
  logic        step_up, step_down, override_enable;
  logic [6:0]  override_code;
  logic        tracking;
  logic [6:0]  code;
  logic [1:0]  pi_quad_i, pi_quad_q;
  logic [30:0] pi_weight_i, pi_weight_q;
  logic [9:0]  stimulus [MAX_WORDS];       // step_up, step_down, override_enable, override_code
  int          count;

  rx_phase_code dut (
    .word_clk        (word_clk),
    .rst_n           (rst_n),
    .step_up         (step_up),
    .step_down       (step_down),
    .override_enable (override_enable),
    .override_code   (override_code),
    .tracking        (tracking),
    .code            (code),
    .pi_quad_i       (pi_quad_i),
    .pi_weight_i     (pi_weight_i),
    .pi_quad_q       (pi_quad_q),
    .pi_weight_q     (pi_weight_q)
  );

  // Prints, after each word, the word number, the applied code, tracking and
  // the I and Q lines as q0 q1 and weight lines from line 0 up.
  initial begin
    string name;
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "phase_code_tb: missing +stimulus");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "phase_code_tb: missing +count");
    for (int i = 0; i < MAX_WORDS; i++) stimulus[i] = 'x;
    $readmemh(name, stimulus);
    if ((^stimulus[count - 1]) === 1'bx) $fatal(1, "phase_code_tb: %s is short", name);

    word_clk = 0;
    rst_n = 0;
    {step_up, step_down, override_enable, override_code} = '0;
    #10 rst_n = 1;
    for (int w = 0; w < count; w++) begin
      {step_up, step_down, override_enable, override_code} = stimulus[w];
      #10 word_clk = 1;
      #10 word_clk = 0;
      $write("%0d %0d %0d %0d %0d ", w, code, tracking, pi_quad_i[0], pi_quad_i[1]);
      for (int k = 0; k < 31; k++) $write("%0d", pi_weight_i[k]);
      $write(" %0d %0d ", pi_quad_q[0], pi_quad_q[1]);
      for (int k = 0; k < 31; k++) $write("%0d", pi_weight_q[k]);
      $write("\n");
    end
    $finish;
  end

endmodule
