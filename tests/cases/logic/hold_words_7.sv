module phase_loop_hold;
  localparam int SLEW_WORDS     = 16;
  localparam int HOLD_WORDS     = 7;           // words before the detector sees a step
  localparam int SLEW_SUM_WORDS = 4;
endmodule
