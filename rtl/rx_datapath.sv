// Receive data path from the latched slice outputs to checked decisions.
module rx_datapath (
  input  logic [3:0]        ck,           // sampling phases, ck[k] samples slice k
  input  logic              rst_n,        // asynchronous assertion
  input  logic [6:0]        d0,
  input  logic [6:0]        d1,
  input  logic [6:0]        d2,
  input  logic [6:0]        d3,
  input  logic signed [5:0] tap_pre,
  input  logic signed [5:0] tap_main,
  input  logic signed [5:0] tap_post1,
  input  logic signed [5:0] tap_post2,
  output logic              word_clk,     // ck[0] divided by eight
  output logic [31:0]       decision,     // index 0 earliest
  output logic [31:0][2:0]  code,         // codes of the same samples
  output logic [15:0]       error_count,
  output logic              lock
);

  logic [3:0]        rst_n_ck;
  logic              rst_n_word;
  logic [3:0][6:0]   group;
  logic [31:0][6:0]  thermometer;
  logic [6:0]        thermometer_next;
  logic [31:0][2:0]  word_code;
  logic [2:0]        word_code_next;

  // RESETS
  for (genvar k = 0; k < 4; k++) begin : g_reset_ck
    rx_reset_sync u_reset_sync (.clk(ck[k]), .rst_n(rst_n), .rst_n_sync(rst_n_ck[k]));
  end

  rx_reset_sync u_reset_sync_word (.clk(word_clk), .rst_n(rst_n), .rst_n_sync(rst_n_word));

  // CAPTURE AND RETIMING
  rx_capture u_capture (
    .ck    (ck),
    .rst_n (rst_n_ck),
    .d0    (d0),
    .d1    (d1),
    .d2    (d2),
    .d3    (d3),
    .group (group)
  );

  // DESERIALISATION
  rx_deserialiser u_deserialiser (
    .ck0        (ck[0]),
    .rst_n_ck0  (rst_n_ck[0]),
    .rst_n_word (rst_n_word),
    .group      (group),
    .word_clk   (word_clk),
    .word       (thermometer),
    .word_next  (thermometer_next)
  );

  // DECODING
  for (genvar i = 0; i < 32; i++) begin : g_decoder
    rx_thermometer_decoder u_decoder (.thermometer(thermometer[i]), .code(word_code[i]));
  end

  rx_thermometer_decoder u_decoder_next (.thermometer(thermometer_next), .code(word_code_next));

  // EQUALISATION AND DECISIONS
  // The equaliser output stays open until the LMS update takes it.
  /* verilator lint_off PINCONNECTEMPTY */
  rx_ffe u_ffe (
    .word_clk  (word_clk),
    .rst_n     (rst_n_word),
    .code      (word_code),
    .code_next (word_code_next),
    .tap_pre   (tap_pre),
    .tap_main  (tap_main),
    .tap_post1 (tap_post1),
    .tap_post2 (tap_post2),
    .decision  (decision),
    .y         (),
    .code_out  (code)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // PRBS7 CHECK
  rx_prbs7_checker u_checker (
    .word_clk    (word_clk),
    .rst_n       (rst_n_word),
    .decision    (decision),
    .lock        (lock),
    .error_count (error_count)
  );

endmodule
