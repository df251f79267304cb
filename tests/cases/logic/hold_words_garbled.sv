module phase_loop_hold;
  localparam int HOLD_WORDS = FIVE;
endmodule
