`timescale 1ps/1ps
// Clock phases and slice outputs around rx_logic for the front-end model.
module logic_tb;

  localparam int QUARTER_PS = 500;     // one UI between the phases
  localparam int SLICE_DELAY_PS = 300; // latch outputs change after the sampling edge

  logic [3:0]  ck = '0;
  logic [3:0]  ck_capture = '0;
  logic        rst_n = 1'b1;          // the harness asserts reset, so the flops see its edge
  int          batch0 = 0, batch1 = 0, batch2 = 0, batch3 = 0;  // thermometers of slices 0..3 for
  int          batch4 = 0, batch5 = 0, batch6 = 0, batch7 = 0;  // eight clock periods, from the harness
  int          batch_valid = 0;        // periods whose slices give decisions
  int          batch_base = -100;      // clock period of the first entry
  integer      period = -1;            // ck[0] rising edges so far, less one
  logic [6:0]  d0 = '0, d1 = '0, d2 = '0, d3 = '0;
  logic        link_en = 1'b0;
  logic        cm_valid = 1'b0;
  logic        reg_en = 1'b0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic        en_afe, en_clk;
  logic [1:0]  pi_quad_i, pi_quad_q;
  logic [30:0] pi_weight_i, pi_weight_q;
  logic [15:0] reg_rdata;
  logic        word_clk;
  logic [31:0] rx_data;
  logic        rx_valid;
  logic [2:0]  state;
  logic [6:0]  phase_code;
  logic [5:0]  tap_pre, tap_main, tap_post1, tap_post2;
  logic        timeout;
  logic [151:0] monitor;               // every output the harness reads once a word
  int          monitor0, monitor1, monitor2, monitor3, monitor4;
  logic        monitor_known;

  // CLOCKS
  // Fixed phases, ck[k] rising at 1 ns + k UI + period x 2 ns. The capture
  // branches carry the same edges, because the interpolator delay lives in
  // the model's sampling times.
  initial begin
    #1000;
    forever begin
      period = period + 1;
      for (int k = 0; k < 4; k++) begin
        ck[k] = 1'b1;
        ck[(k + 2) % 4] = 1'b0;
        ck_capture = ck;
        #QUARTER_PS;
      end
    end
  end

  // SLICE OUTPUTS
  // The harness writes a word of thermometers at a time. Each slice takes
  // its entry 300 ps after its own sampling edge, so the capture edge 1.5 ns
  // later sees a settled value, and holds its last decision through a
  // period that gives none.
  // Integer signals keep the harness's reads and writes cheap.
  function automatic logic [6:0] entry(input integer slice, input logic [6:0] last);
    logic [27:0] slices;
    case (period - batch_base)
      0: slices = batch0[27:0];
      1: slices = batch1[27:0];
      2: slices = batch2[27:0];
      3: slices = batch3[27:0];
      4: slices = batch4[27:0];
      5: slices = batch5[27:0];
      6: slices = batch6[27:0];
      7: slices = batch7[27:0];
      default: return last;
    endcase
    if (!batch_valid[period - batch_base]) return last;
    return slices[slice * 7 +: 7];
  endfunction

  always @(posedge ck[0]) begin #SLICE_DELAY_PS; d0 = entry(0, d0); end
  always @(posedge ck[1]) begin #SLICE_DELAY_PS; d1 = entry(1, d1); end
  always @(posedge ck[2]) begin #SLICE_DELAY_PS; d2 = entry(2, d2); end
  always @(posedge ck[3]) begin #SLICE_DELAY_PS; d3 = entry(3, d3); end

  rx_logic u_logic (
    .ck          (ck),
    .ck_capture  (ck_capture),
    .rst_n       (rst_n),
    .d0          (d0),
    .d1          (d1),
    .d2          (d2),
    .d3          (d3),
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

  assign monitor = {reg_rdata, rx_data, timeout, en_clk, en_afe, rx_valid, state, phase_code,
                    tap_pre, tap_main, tap_post1, tap_post2, pi_quad_q, pi_weight_q, pi_quad_i, pi_weight_i};
  assign monitor0 = monitor[31:0];
  assign monitor1 = monitor[63:32];
  assign monitor2 = monitor[95:64];
  assign monitor3 = monitor[127:96];
  assign monitor4 = {8'd0, monitor[151:128]};
  assign monitor_known = (^monitor) !== 1'bx;

  // INNER SIGNALS OF THE PHASE LOOP
  // For the loop-delay and quiet-to-data cases: the detector's error, the
  // offset that the detector applies and the quiet flag as the loop takes
  // them, the loop's own update input, and the word of ADC codes that the
  // detector and the quiet flag take in, sample 0 in the low bits.
  int          loop_view;
  int          word_codes0, word_codes1, word_codes2;
  logic [95:0] word_codes;

  assign loop_view   = {6'd0, u_logic.loop_locked, u_logic.small_count, u_logic.rate_span,
                        u_logic.u_phase_loop.update, u_logic.quiet, u_logic.detector_offset,
                        u_logic.timing_error};
  assign word_codes  = u_logic.word_code;
  assign word_codes0 = word_codes[31:0];
  assign word_codes1 = word_codes[63:32];
  assign word_codes2 = word_codes[95:64];

  // LOCK CENTRING
  // Read every word: the centring's end (CENTRE bit 2) and the offset it
  // applies to the detector.
  int          centre_view;

  assign centre_view = {23'd0, u_logic.centred, u_logic.detector_offset};

endmodule
