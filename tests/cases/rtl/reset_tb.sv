`timescale 1ps/1ps

module reset_tb;

  localparam int PERIOD     = 2000;
  localparam int PHASE_STEP = 500;
  localparam int FIRST_EDGE = 250;

  logic [3:0]  ck;
  logic        rst_n;
  logic [6:0]  d [4];
  logic        en_afe, en_clk;
  logic [1:0]  pi_quad_i, pi_quad_q;
  logic [30:0] pi_weight_i, pi_weight_q;
  logic        link_en, cm_valid, reg_en, reg_we;
  logic [7:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        word_clk;
  logic [31:0] rx_data;
  logic        rx_valid;
  logic [2:0]  state;
  logic [6:0]  phase_code;
  logic [5:0]  tap_pre, tap_main, tap_post1, tap_post2;
  logic        timeout;
  logic [152:0] outputs;

  rx_logic dut (
    .ck          (ck),
    .ck_capture  (ck),
    .rst_n       (rst_n),
    .d0          (d[0]),
    .d1          (d[1]),
    .d2          (d[2]),
    .d3          (d[3]),
    .en_afe      (en_afe),
    .en_clk      (en_clk),
    .pi_quad_i   (pi_quad_i),
    .pi_weight_i (pi_weight_i),
    .pi_quad_q   (pi_quad_q),
    .pi_weight_q (pi_weight_q),
    .link_en     (link_en),
    .cm_valid    (cm_valid),
    .reg_en      (reg_en),
    .reg_we      (reg_we),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .word_clk    (word_clk),
    .rx_data     (rx_data),
    .rx_valid    (rx_valid),
    .state       (state),
    .phase_code  (phase_code),
    .tap_pre     (tap_pre),
    .tap_main    (tap_main),
    .tap_post1   (tap_post1),
    .tap_post2   (tap_post2),
    .timeout     (timeout)
  );

  assign outputs = {en_afe, en_clk, pi_quad_i, pi_weight_i, pi_quad_q, pi_weight_q, reg_rdata,
                    word_clk, rx_data, rx_valid, state, phase_code, tap_pre, tap_main,
                    tap_post1, tap_post2, timeout};

  // CLOCKS
  for (genvar k = 0; k < 4; k++) begin : g_clock
    initial begin
      ck[k] = 0;
      #(FIRST_EDGE + k * PHASE_STEP);
      forever begin
        ck[k] = 1;
        #(PERIOD / 2);
        ck[k] = 0;
        #(PERIOD / 2);
      end
    end
  end

  // Prints "phase unknown checked" once in reset and once 40 words after
  // its release, counting output bits that are X or Z.
  task automatic report(input string phase);
    int unknown;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++) unknown += (outputs[i] === 1'bx || outputs[i] === 1'bz);
    $display("%s %0d %0d", phase, unknown, $bits(outputs));
  endtask

  initial begin
    rst_n = 0;
    for (int k = 0; k < 4; k++) d[k] = 7'b0001111;
    link_en = 0;
    cm_valid = 1;
    reg_en = 0;
    reg_we = 0;
    reg_addr = 8'h01;
    reg_wdata = '0;
    #(20 * PERIOD);
    report("reset");
    rst_n = 1;
    #(40 * 8 * PERIOD);
    report("released");
    $finish;
  end

endmodule
