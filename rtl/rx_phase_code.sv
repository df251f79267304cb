// Applied interpolator code with override, one step per word at most.
module rx_phase_code (
  input  logic        word_clk,
  input  logic        rst_n,
  input  logic        step_up,           // loop steps, taken only while tracking
  input  logic        step_down,
  input  logic        override_enable,
  input  logic [6:0]  override_code,
  output logic        tracking,          // applied code is the loop's own code
  output logic [6:0]  code,              // applied code of I
  output logic [1:0]  pi_quad_i,
  output logic [30:0] pi_weight_i,
  output logic [1:0]  pi_quad_q,
  output logic [30:0] pi_weight_q
);

  logic [6:0]  loop_code;
  logic [6:0]  loop_next;
  logic [6:0]  target;
  logic [6:0]  distance;
  logic [6:0]  code_next;
  logic [1:0]  quad_i_next, quad_q_next;
  logic [30:0] weight_i_next, weight_q_next;

  // TARGET
  // The loop keeps its own code through an override, and on release the
  // applied code walks back to it before the loop moves again.
  assign tracking  = !override_enable && code == loop_code;
  assign loop_next = loop_code + (tracking && step_up ? 7'd1 : 7'd0) - (tracking && step_down ? 7'd1 : 7'd0);
  assign target    = override_enable ? override_code : loop_next;
  assign distance  = target - code;

  // ONE STEP THE SHORT WAY ROUND
  always_comb begin
    if (distance == 7'd0)       code_next = code;
    else if (distance <= 7'd64) code_next = code + 7'd1;
    else                        code_next = code - 7'd1;
  end

  // INTERPOLATOR LINES
  // The lines are decoded ahead and registered, so each output is a flop
  // and a step changes exactly one of them.
  rx_picode u_picode_i (.code(code_next), .quad(quad_i_next), .weight(weight_i_next));
  rx_picode u_picode_q (.code(code_next + 7'd32), .quad(quad_q_next), .weight(weight_q_next));

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      loop_code   <= '0;
      code        <= '0;
      pi_quad_i   <= 2'b00;
      pi_weight_i <= '0;
      pi_quad_q   <= 2'b01;
      pi_weight_q <= '1;
    end else begin
      loop_code   <= loop_next;
      code        <= code_next;
      pi_quad_i   <= quad_i_next;
      pi_weight_i <= weight_i_next;
      pi_quad_q   <= quad_q_next;
      pi_weight_q <= weight_q_next;
    end
  end

endmodule
