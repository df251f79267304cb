`timescale 1ps/1ps

module picode_tb;

  logic [6:0]  code;
  logic [1:0]  quad;
  logic [30:0] weight;

  rx_picode dut (.code(code), .quad(quad), .weight(weight));

  // Prints each code with q0, q1 and the weight lines from line 0 up.
  initial begin
    for (int value = 0; value < 128; value++) begin
      code = 7'(value);
      #10;
      $write("%0d %0d %0d ", value, quad[0], quad[1]);
      for (int k = 0; k < 31; k++) $write("%0d", weight[k]);
      $write("\n");
    end
    $finish;
  end

endmodule
