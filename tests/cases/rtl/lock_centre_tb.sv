`timescale 1ps/1ps

// A plant whose mean code magnitude peaks at one detector offset, fed back a
// word after the offset is applied.
module lock_centre_tb;

  logic                  word_clk = 1'b0;
  logic                  rst_n = 1'b1;
  logic [31:0][2:0]      code;
  logic                  enable = 1'b0;
  logic                  load = 1'b0;
  logic signed [7:0]     start, offset, centre, seen;
  logic                  centred;
  int                    peak, flat, pause_from, pause_words, words, amplitude, distance;
  int                    step, length, turns, hysteresis;

  rx_lock_centre dut (
    .word_clk   (word_clk),
    .rst_n      (rst_n),
    .code       (code),
    .enable     (enable),
    .load       (load),
    .start      (start),
    .step       (4'(step)),
    .length     (3'(length)),
    .hysteresis (8'(hysteresis)),
    .turns      (4'(turns)),
    .offset     (offset),
    .centre     (centre),
    .centred    (centred)
  );

  always #8000 word_clk = !word_clk;

  // PLANT
  // Magnitude sum 96 - 4 |offset - peak| of the offset one word back, as
  // codes 7 (magnitude 3), one partial code and codes 4 (magnitude 0).
  always @(posedge word_clk) begin
    seen <= offset;
    distance = seen > peak ? seen - peak : peak - seen;
    amplitude = flat ? 60 : (96 - 4 * distance > 0 ? 96 - 4 * distance : 0);
    for (int n = 0; n < 32; n++) begin
      if (n < amplitude / 3)       code[n] <= 3'd7;
      else if (n == amplitude / 3) code[n] <= 3'(4 + amplitude % 3);
      else                         code[n] <= 3'd4;
    end
  end

  // The centring's settings have no default here, so that every run names
  // the register values it was made with.
  initial begin
    if (!$value$plusargs("step=%d", step)) $fatal(1, "lock_centre_tb: missing +step");
    if (!$value$plusargs("length=%d", length)) $fatal(1, "lock_centre_tb: missing +length");
    if (!$value$plusargs("turns=%d", turns)) $fatal(1, "lock_centre_tb: missing +turns");
    if (!$value$plusargs("hysteresis=%d", hysteresis)) $fatal(1, "lock_centre_tb: missing +hysteresis");
    if (!$value$plusargs("peak=%d", peak)) peak = 12;
    if (!$value$plusargs("start=%d", words)) words = 5;
    start = 8'(words);
    if (!$value$plusargs("flat=%d", flat)) flat = 0;
    if (!$value$plusargs("pause_from=%d", pause_from)) pause_from = -1;
    if (!$value$plusargs("pause_words=%d", pause_words)) pause_words = 0;
    if (!$value$plusargs("words=%d", words)) words = 3000;
    code = '0;
    #1000 rst_n = 1'b0;
    #1000 rst_n = 1'b1;
    @(negedge word_clk) load = 1'b1;
    @(negedge word_clk) load = 1'b0;
    enable = 1'b1;

    // Prints "WORD OFFSET CENTRE CENTRED" every word
    for (int word = 0; word < words; word++) begin
      @(negedge word_clk);
      enable = !(word >= pause_from && word < pause_from + pause_words);
      $display("%0d %0d %0d %0d", word, offset, centre, centred);
    end
    $finish;
  end

endmodule
