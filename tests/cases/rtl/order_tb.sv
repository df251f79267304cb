`timescale 1ps/1ps

module order_tb;

  localparam int PERIOD     = 2000;
  localparam int PHASE_STEP = 500;
  localparam int FIRST_EDGE = 250;
  localparam int MAX_CODES  = 4096;

  logic [3:0]       ck;
  logic             rst_n;
  logic [6:0]       d [4];
  logic             word_clk;
  logic [31:0]      decision;
  logic [31:0][2:0] code;
  logic [15:0]      error_count;
  logic             lock;

  logic [2:0]       codes [MAX_CODES];
  int               periods, start, window;

  rx_datapath dut (
    .ck          (ck),
    .rst_n       (rst_n),
    .d0          (d[0]),
    .d1          (d[1]),
    .d2          (d[2]),
    .d3          (d[3]),
    .tap_pre     (6'sd0),
    .tap_main    (6'sd16),
    .tap_post1   (6'sd0),
    .tap_post2   (6'sd0),
    .word_clk    (word_clk),
    .decision    (decision),
    .code        (code),
    .error_count (error_count),
    .lock        (lock)
  );

  function automatic logic [6:0] thermometer(input logic [2:0] value);
    return 7'((8'd1 << value) - 8'd1);
  endfunction

  initial begin
    string name;
    if (!$value$plusargs("codes=%s", name)) $fatal(1, "order_tb: missing +codes");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "order_tb: missing +periods");
    if (!$value$plusargs("start=%d", start)) $fatal(1, "order_tb: missing +start");
    if (!$value$plusargs("window=%d", window)) $fatal(1, "order_tb: missing +window");
    for (int i = 0; i < MAX_CODES; i++) codes[i] = 'x;
    $readmemh(name, codes);
    if ((^codes[4 * periods - 1]) === 1'bx) $fatal(1, "order_tb: %s is short", name);
    rst_n = 0;
    #(10 * PERIOD) rst_n = 1;
  end

  // CLOCKS
  for (genvar k = 0; k < 4; k++) begin : g_clock
    initial begin
      ck[k] = 0;
      #(FIRST_EDGE + k * PHASE_STEP);
      forever begin
        ck[k] = 1;
        #(PERIOD / 2);
        ck[k] = 0;
        #(PERIOD / 2);
      end
    end
  end

  // SLICE OUTPUTS
  // Period n of slice k is valid only within +-window/2 of 1.5 ns after the
  // n-th rising edge of ck[k] and unknown elsewhere, so a capture on any
  // other edge shows up as an unknown code.
  for (genvar k = 0; k < 4; k++) begin : g_slice
    initial begin
      int centre;
      d[k] = 'x;
      #1;
      for (int n = 0; n < periods; n++) begin
        centre = FIRST_EDGE + k * PHASE_STEP + (start + n) * PERIOD + 1500;
        #(centre - window / 2 - $time);
        d[k] = thermometer(codes[4 * n + k]);
        #(window);
        d[k] = 'x;
      end
    end
  end

  // OUTPUT WORDS
  // Prints the ck[0] edge number of each word_clk edge and the word's codes
  // in index order.
  always @(posedge word_clk) begin
    int edge_number;
    edge_number = ($time - FIRST_EDGE) / PERIOD;
    #(PERIOD / 2);
    $write("%0d", edge_number);
    for (int i = 0; i < 32; i++) $write(" %0d", code[i]);
    $write("\n");
    if (edge_number > start + periods + 40) $finish;
  end

endmodule
