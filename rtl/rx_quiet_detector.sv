// Quiet-line detection on one word of ADC codes.
module rx_quiet_detector (
  input  logic             word_clk,
  input  logic             rst_n,
  input  logic [31:0][2:0] code,
  input  logic [5:0]       min_transitions,   // fewer sign changes make a word quiet
  output logic             quiet,             // of the word two edges back, as the detector's sum
  output logic             quiet_ahead        // the next word's codes alone are quiet
);

  logic        last_sign;
  logic [31:0] sign;
  logic [31:0] middle;                        // code 3 or 4
  logic [31:0] changed;
  logic [1:0][4:0] half_count;
  logic [1:0][4:0] half_transitions;          // sign changes in each half of the word before
  logic        all_middle;
  logic [31:4] repeated;                      // code equal to the one four samples before
  logic        frozen;                        // of the word before: every slice gave one code
  logic [5:0]  transitions;

  for (genvar n = 0; n < 32; n++) begin : g_sample
    assign sign[n]   = code[n][2];
    assign middle[n] = code[n] == 3'd3 || code[n] == 3'd4;
  end

  // Slices whose comparators are not clocked keep their last code, so a word
  // of a front end that is off or not yet sampling repeats every four
  // samples. Its detector sum is zero and its signs may still change, so it
  // is caught here and not by the transitions.
  for (genvar n = 4; n < 32; n++) begin : g_repeat
    assign repeated[n] = code[n] == code[n-4];
  end

  assign changed     = sign ^ {sign[30:0], last_sign};
  assign quiet_ahead = all_middle || frozen;

  // The count is split in two registered halves, because one count over
  // the word and its comparison do not fit in one word at the slow corner.
  always_comb begin
    for (int h = 0; h < 2; h++) begin
      half_count[h] = '0;
      for (int n = 0; n < 16; n++) half_count[h] = half_count[h] + {4'd0, changed[16*h+n]};
    end
  end

  assign transitions = {1'b0, half_transitions[0]} + {1'b0, half_transitions[1]};

  // A quiet line reads as quiet until two words of data have passed.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      last_sign        <= 1'b0;
      half_transitions <= '0;
      all_middle       <= 1'b1;
      frozen           <= 1'b1;
      quiet            <= 1'b1;
    end else begin
      last_sign        <= sign[31];
      half_transitions <= half_count;
      all_middle       <= &middle;
      frozen           <= &repeated;
      quiet            <= all_middle || frozen || transitions < min_transitions;
    end
  end

endmodule
