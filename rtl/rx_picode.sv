// Interpolator code to Gray quadrant and mirrored 31-line thermometer weight.
module rx_picode (
  input  logic [6:0]  code,      // 32 steps per quadrant
  output logic [1:0]  quad,      // Gray code of the quadrant
  output logic [30:0] weight     // line k set when k < weight
);

  logic [1:0] quadrant;
  logic [4:0] level;

  assign quadrant = code[6:5];
  assign quad     = {quadrant[1], quadrant[1] ^ quadrant[0]};

  // Odd quadrants count the weight down from 31, so a quadrant boundary
  // moves only one quadrant line and no weight line.
  assign level = code[4:0] ^ {5{quadrant[0]}};

  for (genvar k = 0; k < 31; k++) begin : g_line
    assign weight[k] = 5'(k) < level;
  end

endmodule
