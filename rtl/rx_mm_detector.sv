// Mueller-Muller timing error over one word of codes and decisions.
module rx_mm_detector (
  input  logic                word_clk,
  input  logic                rst_n,
  input  logic [31:0][2:0]    code,        // index 0 earliest
  input  logic [31:0]         decision,    // 1 for +1, 0 for -1
  input  logic signed [7:0]   offset,      // lock offset, in units of the sum
  output logic signed [9:0]   error        // sum over the word of x[n] d[n-1] - x[n-1] d[n], less the offset
);

  logic [2:0]        last_code;            // sample 31 of the previous word
  logic              last_decision;
  logic [32:0][2:0]  c;                    // c[n + 1] is sample n, c[0] the previous one
  logic [32:0]       d;
  logic [8:0]        sum;
  logic [8:0]        centred;              // S - 224, two's complement
  logic signed [10:0] shifted;

  assign c = {code, last_code};
  assign d = {decision, last_decision};

  // With x = 2 c - 7 the expectation of the sum is h(+1) - h(-1), so it is
  // negative when the clocks sample late. The phase loop raises the code on
  // a positive sum, and a larger code samples later.
  //
  // Writing -c as (c xor 7) - 7, the sum telescopes to 2 S - 448, where S
  // adds 64 three-bit values: c[n] flipped when d[n-1] is -1 and c[n-1]
  // flipped when d[n] is +1. The sum takes no negation and no signed adder.
  always_comb begin
    sum = '0;
    for (int n = 1; n <= 32; n++)
      sum = sum + {6'd0, c[n] ^ {3{!d[n-1]}}} + {6'd0, c[n-1] ^ {3{d[n]}}};
  end

  assign centred = sum - 9'd224;

  // OFFSET
  // The loop settles where the sum equals the offset, so a positive offset
  // locks earlier than h(-1) = h(+1). The difference saturates, which keeps
  // its sign.
  assign shifted = 11'($signed({centred, 1'b0})) - 11'(offset);
  always_comb begin
    if (shifted > 11'sd511)       error = 10'sd511;
    else if (shifted < -11'sd512) error = -10'sd512;
    else                          error = 10'(shifted);
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      last_code     <= '0;
      last_decision <= 1'b0;
    end else begin
      last_code     <= code[31];
      last_decision <= decision[31];
    end
  end

endmodule
