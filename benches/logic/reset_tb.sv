`timescale 1ps/1ps
// Reset test of rx_logic: every input driven, every output bit checked for X and Z.
module reset_tb;

  localparam int OUTPUT_BITS = 153;
  localparam int START_NS = 5;
  localparam int HELD_NS = 100;        // reset held with the clocks running
  localparam int RELEASED_NS = 400;    // checked after release, link_en low

  logic [3:0]  ck = 4'b0000;
  logic        rst_n = 1'b1;
  logic [6:0]  d0 = 7'b0001111, d1 = 7'b0000111, d2 = 7'b0011111, d3 = 7'b0000011;
  logic        link_en = 1'b0;
  logic        cm_valid = 1'b0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_addr = 8'h00;
  logic [15:0] reg_wdata = 16'h0000;

  logic        en_afe, en_clk, word_clk, rx_valid, timeout;
  logic [1:0]  pi_quad_i, pi_quad_q;
  logic [30:0] pi_weight_i, pi_weight_q;
  logic [15:0] reg_rdata;
  logic [31:0] rx_data;
  logic [2:0]  state;
  logic [6:0]  phase_code;
  logic [5:0]  tap_pre, tap_main, tap_post1, tap_post2;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  integer checks = 0;
  integer count;

  // CLOCKS
  // Running from time zero, so the reset synchronisers see edges throughout.
  initial begin
    forever begin
      for (int k = 0; k < 4; k++) begin
        ck[k] = 1'b1;
        ck[(k + 2) % 4] = 1'b0;
        #500;
      end
    end
  end

  rx_logic u_logic (
    .ck (ck), .ck_capture (ck), .rst_n (rst_n),
    .d0 (d0), .d1 (d1), .d2 (d2), .d3 (d3),
    .en_afe (en_afe), .en_clk (en_clk),
    .pi_quad_i (pi_quad_i), .pi_weight_i (pi_weight_i), .pi_quad_q (pi_quad_q), .pi_weight_q (pi_weight_q),
    .link_en (link_en), .cm_valid (cm_valid),
    .reg_en (reg_en), .reg_we (reg_we), .reg_addr (reg_addr), .reg_wdata (reg_wdata), .reg_rdata (reg_rdata),
    .word_clk (word_clk), .rx_data (rx_data), .rx_valid (rx_valid), .state (state), .phase_code (phase_code),
    .tap_pre (tap_pre), .tap_main (tap_main), .tap_post1 (tap_post1), .tap_post2 (tap_post2),
    .timeout (timeout)
  );

  assign outputs = {en_afe, en_clk, pi_quad_i, pi_weight_i, pi_quad_q, pi_weight_q, reg_rdata, word_clk,
                    rx_data, rx_valid, state, phase_code, tap_pre, tap_main, tap_post1, tap_post2, timeout};

  task automatic check();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks = checks + 1;
  endtask

  task automatic report(input string name, input logic seen);
    if (seen) $display("unknown after reset: %s", name);
  endtask

  // CHECKS
  // Every nanosecond from the end of the held reset, so an output that
  // settles late or a flop that loses its reset on release is seen.
  // Reset falls after the first clock edges, as it would from power-on, so
  // every asynchronous reset sees its edge.
  initial begin
    #(START_NS * 1000);
    rst_n = 1'b0;
    #(HELD_NS * 1000);
    check();
    rst_n = 1'b1;
    repeat (RELEASED_NS) begin
      #1000;
      check();
    end

    count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++) count = count + unknown[i];
    report("en_afe", |unknown[152]);
    report("en_clk", |unknown[151]);
    report("pi_quad_i", |unknown[150:149]);
    report("pi_weight_i", |unknown[148:118]);
    report("pi_quad_q", |unknown[117:116]);
    report("pi_weight_q", |unknown[115:85]);
    report("reg_rdata", |unknown[84:69]);
    report("word_clk", |unknown[68]);
    report("rx_data", |unknown[67:36]);
    report("rx_valid", |unknown[35]);
    report("state", |unknown[34:32]);
    report("phase_code", |unknown[31:25]);
    report("tap_pre", |unknown[24:19]);
    report("tap_main", |unknown[18:13]);
    report("tap_post1", |unknown[12:7]);
    report("tap_post2", |unknown[6:1]);
    report("timeout", |unknown[0]);
    $display("reset_checks = %0d", checks);
    $display("reset_unknown_bits = %0d", count);
    $display("reset_checked_bits = %0d", OUTPUT_BITS);
    $finish;
  end

endmodule
