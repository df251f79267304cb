`timescale 1ps/1ps

module word_tb;

  logic               word_clk;
  logic               rst_n;
  logic [31:0][10:0]  y;
  logic [31:0][2:0]   code;
  logic [31:0]        decision;
  logic [31:0]        reference;
  logic               use_reference, enable, load_initial;
  logic signed [9:0]  timing_error;
  logic               quiet;
  logic signed [5:0]  tap_pre, tap_main, tap_post1, tap_post2;
  logic [2:0]         small_count;
  int                 target, threshold, divider, initial_main, min_transitions, lock_offset;

  rx_mm_detector u_mm_detector (
    .word_clk (word_clk),
    .rst_n    (rst_n),
    .code     (code),
    .offset   (8'(lock_offset)),
    .error    (timing_error)
  );

  rx_quiet_detector u_quiet_detector (
    .word_clk        (word_clk),
    .rst_n           (rst_n),
    .code            (code),
    .min_transitions (6'(min_transitions)),
    .quiet           (quiet)
  );

  rx_lms u_lms (
    .word_clk      (word_clk),
    .rst_n         (rst_n),
    .y             (y),
    .decision      (decision),
    .code          (code),
    .reference     (reference),
    .use_reference (use_reference),
    .enable        (enable),
    .load_initial  (load_initial),
    .initial_main  (6'(initial_main)),
    .target        (10'(target)),
    .threshold     (6'(threshold)),
    .divider       (3'(divider)),
    .tap_pre       (tap_pre),
    .tap_main      (tap_main),
    .tap_post1     (tap_post1),
    .tap_post2     (tap_post2),
    .small_count   (small_count)
  );

  // Input lines: y (32 x 11 bits), codes (32 x 3 bits), decisions,
  // reference and flags (use_reference, enable, load_initial), in hex with
  // sample 31 first. Each line is presented to every block for one word,
  // and an idle word of zeros follows the last so that the sum and quiet
  // flag of the last line come out.
  //
  // Prints a row out of reset and one after the edge of every word: the row
  // number, the detector's sum, quiet, the count of small outputs and the
  // taps. Row w + 1 follows the edge of line w and holds its small count.
  // The sum and quiet of line w are registered twice and appear in row
  // w + 2. The LMS registers each line's error signs under that line's
  // use_reference, and the steps at an edge come from the line before, with
  // the enable and load_initial of this line.
  localparam int MAX_WORDS = 1024;

  logic [31:0][10:0] y_word [MAX_WORDS];
  logic [31:0][2:0]  code_word [MAX_WORDS];
  logic [31:0]       decision_word [MAX_WORDS], reference_word [MAX_WORDS];
  logic [2:0]        flag_word [MAX_WORDS];

  initial begin
    string name;
    int    file, status, count;
    if (!$value$plusargs("stimulus=%s", name)) $fatal(1, "word_tb: missing +stimulus");
    if (!$value$plusargs("target=%d", target)) target = 80;
    if (!$value$plusargs("threshold=%d", threshold)) threshold = 10;
    if (!$value$plusargs("divider=%d", divider)) divider = 0;
    if (!$value$plusargs("initial_main=%d", initial_main)) initial_main = 24;
    if (!$value$plusargs("min_transitions=%d", min_transitions)) min_transitions = 4;
    if (!$value$plusargs("lock_offset=%d", lock_offset)) lock_offset = 0;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "word_tb: cannot open %s", name);
    count = 0;
    while (!$feof(file)) begin
      if (count == MAX_WORDS) $fatal(1, "word_tb: %s: more than %0d words", name, MAX_WORDS);
      status = $fscanf(file, "%h %h %h %h %h\n", y_word[count], code_word[count], decision_word[count],
                       reference_word[count], flag_word[count]);
      if (status != 5) $fatal(1, "word_tb: %s: bad line %0d", name, count + 1);
      count++;
    end

    word_clk = 0;
    rst_n = 0;
    {y, code, decision, reference, use_reference, enable, load_initial} = '0;
    #10 rst_n = 1;
    #5 $display("0 %0d %0d %0d %0d %0d %0d %0d", timing_error, quiet, small_count,
                tap_pre, tap_main, tap_post1, tap_post2);
    for (int w = 0; w <= count; w++) begin
      if (w < count) begin
        y = y_word[w];
        code = code_word[w];
        decision = decision_word[w];
        reference = reference_word[w];
        {use_reference, enable, load_initial} = flag_word[w];
      end else begin
        {y, code, decision, reference, use_reference, enable, load_initial} = '0;
      end
      #10 word_clk = 1;
      #10 word_clk = 0;
      $display("%0d %0d %0d %0d %0d %0d %0d %0d", w + 1, timing_error, quiet, small_count,
               tap_pre, tap_main, tap_post1, tap_post2);
    end
    $finish;
  end

endmodule
