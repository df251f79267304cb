`timescale 1ps/1ps

module prbs7_tb;

  localparam int MAX_WORDS = 1024;

  logic        word_clk;
  logic        rst_n;
  logic [31:0] decision;
  logic        lock;
  logic [15:0] error_count;
  logic [31:0] words [MAX_WORDS];
  int          count;

  rx_prbs7_checker dut (
    .word_clk    (word_clk),
    .rst_n       (rst_n),
    .decision    (decision),
    .lock        (lock),
    .error_count (error_count)
  );

  // Prints the word number, lock and error count after each word.
  initial begin
    string name;
    if (!$value$plusargs("words=%s", name)) $fatal(1, "prbs7_tb: missing +words");
    if (!$value$plusargs("count=%d", count)) $fatal(1, "prbs7_tb: missing +count");
    for (int i = 0; i < MAX_WORDS; i++) words[i] = 'x;
    $readmemh(name, words);
    if ((^words[count - 1]) === 1'bx) $fatal(1, "prbs7_tb: %s is short", name);

    word_clk = 0;
    rst_n = 0;
    decision = '0;
    #10 rst_n = 1;
    for (int w = 0; w < count; w++) begin
      decision = words[w];
      #10 word_clk = 1;
      #10 word_clk = 0;
      $display("%0d %0d %0d", w, lock, error_count);
    end
    $finish;
  end

endmodule
