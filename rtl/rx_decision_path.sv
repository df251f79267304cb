// Deserialiser, decoders, FFE and PRBS7 checker behind the capture flops.
module rx_decision_path (
  input  logic                    ck0,
  input  logic                    rst_n_ck0,
  input  logic                    rst_n_word,    // synchronised to word_clk
  input  logic [3:0][6:0]         group,
  input  logic signed [5:0]       tap_pre,
  input  logic signed [5:0]       tap_main,
  input  logic signed [5:0]       tap_post1,
  input  logic signed [5:0]       tap_post2,
  input  logic                    count_enable,
  input  logic                    clear_errors,
  output logic                    word_clk,
  output logic [31:0]             decision,      // index 0 earliest
  output logic [31:0][2:0]        code,          // codes of the same samples
  output logic [31:0][10:0]       y_next,        // equaliser output of the next word, ahead of its register
  output logic                    lock,
  output logic [31:0]             reference,
  output logic [5:0]              word_errors,
  output logic [15:0]             error_count
);

  logic [31:0][6:0]  thermometer;
  logic [6:0]        thermometer_next;
  logic [31:0][2:0]  word_code;
  logic [2:0]        word_code_next;

  // DESERIALISATION
  rx_deserialiser u_deserialiser (
    .ck0        (ck0),
    .rst_n_ck0  (rst_n_ck0),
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
  // The registered equaliser output stays open. The adaptation registers
  // only its comparisons, which saves 352 flops.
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
    .y_next    (y_next),
    .code_out  (code)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  // PRBS7 REFERENCE AND CHECK
  rx_prbs7_checker u_checker (
    .word_clk     (word_clk),
    .rst_n        (rst_n_word),
    .decision     (decision),
    .count_enable (count_enable),
    .clear        (clear_errors),
    .lock         (lock),
    .reference    (reference),
    .word_errors  (word_errors),
    .error_count  (error_count)
  );

endmodule
