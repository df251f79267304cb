// Quiet-line detection on one word of codes and decisions.
module rx_quiet_detector (
  input  logic             word_clk,
  input  logic             rst_n,
  input  logic [31:0][2:0] code,
  input  logic [31:0]      decision,
  input  logic [5:0]       min_transitions,   // fewer decision transitions make a word quiet
  output logic             quiet
);

  logic        last_decision;
  logic [31:0] middle;                        // code 3 or 4
  logic [31:0] changed;
  logic [5:0]  transitions;

  assign changed = decision ^ {decision[30:0], last_decision};

  for (genvar n = 0; n < 32; n++) begin : g_middle
    assign middle[n] = code[n] == 3'd3 || code[n] == 3'd4;
  end

  always_comb begin
    transitions = '0;
    for (int n = 0; n < 32; n++) transitions = transitions + {5'd0, changed[n]};
  end

  assign quiet = &middle || transitions < min_transitions;

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) last_decision <= 1'b0;
    else        last_decision <= decision[31];
  end

endmodule
