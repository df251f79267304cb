module phase_loop_hold;
  localparam int HOLD_WORDS = 5;
  localparam int HOLD_WORDS = 6;
endmodule
