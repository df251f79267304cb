// Thermometer to binary decoder with single-bubble correction.
module rx_thermometer_decoder (
  input  logic [6:0] thermometer,   // bit j set above threshold (j - 3) x 100 mV
  output logic [2:0] code
);

  // Each bit is replaced by the majority of itself and its two neighbours,
  // with a one below bit 0 and a zero above bit 6, before the ones are
  // counted. A lone zero inside the ones or a lone one above them is then
  // removed, and a zero just under the top one gives the code halfway
  // between the two readings.
  logic [8:0] padded;
  logic [6:0] corrected;

  assign padded = {1'b0, thermometer, 1'b1};

  always_comb begin
    code = '0;
    for (int j = 0; j < 7; j++) begin
      corrected[j] = (padded[j] & padded[j+1]) | (padded[j+1] & padded[j+2]) | (padded[j] & padded[j+2]);
      code = code + {2'b00, corrected[j]};
    end
  end

endmodule
