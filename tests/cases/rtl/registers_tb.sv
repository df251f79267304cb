`timescale 1ps/1ps

module registers_tb;

  logic            word_clk;
  logic            rst_n;
  logic            reg_en, reg_we;
  logic [7:0]      reg_addr;
  logic [15:0]     reg_wdata, reg_rdata;
  logic            prbs_mode, restart, clear_errors, clear_timeout, phase_override, tap_override;
  logic [3:0][5:0] tap_value;
  logic [6:0]      phase_value;
  logic [5:0]      lms_threshold, initial_main, min_transitions;
  logic [2:0]      lms_divider, eye_limit;
  logic [9:0]      lms_target;
  logic [3:0]      agree_words, integral_gain, tracking_gain;
  logic [7:0]      lock_offset;
  logic [7:0]      stuck_words, bias_words, warm_bias_words, train_words, dd_words, loss_words;
  logic [15:0]     timeout_bias, timeout_cdr, timeout_train, timeout_dd;
  logic [7:0]      timeout_warm_cdr, timeout_warm_dd;
  int              held_rate, rate_span;
  logic [5:0]      lms_active_threshold;
  logic [2:0]      lms_active_divider, centre_length;
  logic            centre_enable, centre_restart;
  logic [3:0]      centre_step, centre_turns;
  logic [7:0]      centre_hysteresis;
  int              pulses [4];

  // Status inputs at the values the lane shows out of reset, but for the
  // held rate and its span, which +held_rate and +rate_span set (0 unless
  // given).
  rx_registers dut (
    .word_clk        (word_clk),
    .rst_n           (rst_n),
    .reg_en          (reg_en),
    .reg_we          (reg_we),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .state           (3'd0),
    .timeout         (1'b0),
    .loop_locked     (1'b0),
    .reference_lock  (1'b0),
    .quiet           (1'b0),
    .warm            (1'b0),
    .tap             ({6'd0, 6'd0, 6'd24, 6'd0}),
    .phase_code      (7'd0),
    .rate            (11'd0),
    .held_rate       (11'(held_rate)),
    .rate_span       (3'(rate_span)),
    .error_count     (16'd0),
    .centred         (1'b0),
    .centre          (8'd5),
    .prbs_mode       (prbs_mode),
    .restart         (restart),
    .clear_errors    (clear_errors),
    .clear_timeout   (clear_timeout),
    .phase_override  (phase_override),
    .tap_override    (tap_override),
    .tap_value       (tap_value),
    .phase_value     (phase_value),
    .lms_threshold   (lms_threshold),
    .lms_divider     (lms_divider),
    .lms_active_threshold (lms_active_threshold),
    .lms_active_divider   (lms_active_divider),
    .lms_target      (lms_target),
    .initial_main    (initial_main),
    .agree_words     (agree_words),
    .integral_gain   (integral_gain),
    .tracking_gain   (tracking_gain),
    .lock_offset     (lock_offset),
    .centre_enable   (centre_enable),
    .centre_restart  (centre_restart),
    .centre_step     (centre_step),
    .centre_length   (centre_length),
    .centre_turns    (centre_turns),
    .centre_hysteresis (centre_hysteresis),
    .stuck_words     (stuck_words),
    .bias_words      (bias_words),
    .warm_bias_words (warm_bias_words),
    .timeout_bias    (timeout_bias),
    .timeout_cdr     (timeout_cdr),
    .timeout_train   (timeout_train),
    .timeout_dd      (timeout_dd),
    .timeout_warm_cdr (timeout_warm_cdr),
    .timeout_warm_dd (timeout_warm_dd),
    .min_transitions (min_transitions),
    .eye_limit       (eye_limit),
    .train_words     (train_words),
    .dd_words        (dd_words),
    .loss_words      (loss_words)
  );

  always #8000 word_clk = !word_clk;

  always @(posedge word_clk) begin
    pulses[0] += restart;
    pulses[1] += clear_errors;
    pulses[2] += clear_timeout;
    pulses[3] += centre_restart;
  end

  task automatic access(input logic write, input logic [7:0] address, input logic [15:0] value,
                        output logic [15:0] read);
    @(negedge word_clk);
    {reg_en, reg_we, reg_addr, reg_wdata} = {1'b1, write, address, value};
    @(negedge word_clk);
    {reg_en, reg_we} = '0;
    read = reg_rdata;
  endtask

  // Prints "reset ADDRESS VALUE" for every address after reset, then
  // "written ADDRESS VALUE" after writing all ones there, in hex, then the
  // one-word pulses seen.
  initial begin
    logic [15:0] value;
    if (!$value$plusargs("held_rate=%d", held_rate)) held_rate = 0;
    if (!$value$plusargs("rate_span=%d", rate_span)) rate_span = 0;
    word_clk = 0;
    rst_n = 0;
    {reg_en, reg_we, reg_addr, reg_wdata} = '0;
    pulses = '{0, 0, 0, 0};
    #20000 rst_n = 1;
    for (int address = 0; address < 29; address++) begin
      access(1'b0, 8'(address), 16'h0000, value);
      $display("reset %02h %04h", address, value);
    end
    for (int address = 0; address < 29; address++) begin
      access(1'b1, 8'(address), 16'hffff, value);
      access(1'b0, 8'(address), 16'h0000, value);
      $display("written %02h %04h", address, value);
    end
    repeat (3) @(posedge word_clk);
    $display("pulses %0d %0d %0d %0d", pulses[0], pulses[1], pulses[2], pulses[3]);
    $finish;
  end

endmodule
