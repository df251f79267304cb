module phase_loop_hold;
  localparam int SLEW_WORDS     = 16;
  localparam int SLEW_SUM_WORDS = 4;
endmodule
