`timescale 1ps/1ps

module decoder_tb;

  logic [6:0] thermometer;
  logic [2:0] code;

  rx_thermometer_decoder dut (.thermometer(thermometer), .code(code));

  initial begin
    for (int value = 0; value < 128; value++) begin
      thermometer = 7'(value);
      #1;
      $display("%b %0d", thermometer, code);
    end
    $finish;
  end

endmodule
