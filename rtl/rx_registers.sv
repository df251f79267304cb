// Register block of the lane on the word clock.
module rx_registers (
  input  logic               word_clk,
  input  logic               rst_n,
  input  logic               reg_en,
  input  logic               reg_we,
  input  logic [7:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // STATUS
  input  logic [2:0]         state,
  input  logic               timeout,
  input  logic               loop_locked,
  input  logic               reference_lock,
  input  logic               quiet,
  input  logic               warm,
  input  logic [3:0][5:0]    tap,               // applied pre, main, post1, post2
  input  logic [6:0]         phase_code,
  input  logic [10:0]        rate,
  input  logic [10:0]        held_rate,
  input  logic [2:0]         rate_span,
  input  logic [15:0]        error_count,
  input  logic               centred,
  input  logic [7:0]         centre,

  // CONTROL
  output logic               prbs_mode,
  output logic               restart,           // one word
  output logic               clear_errors,      // one word
  output logic               clear_timeout,     // one word
  output logic               phase_override,
  output logic               tap_override,
  output logic [3:0][5:0]    tap_value,
  output logic [6:0]         phase_value,
  output logic [5:0]         lms_threshold,
  output logic [2:0]         lms_divider,
  output logic [5:0]         lms_active_threshold,
  output logic [2:0]         lms_active_divider,
  output logic [9:0]         lms_target,
  output logic [5:0]         initial_main,
  output logic [3:0]         agree_words,
  output logic [3:0]         integral_gain,
  output logic [3:0]         tracking_gain,     // integral gain in ACTIVE and on the idle-exit path
  output logic signed [7:0]  lock_offset,       // detector sum where the loop settles, or starts its centring
  output logic               centre_enable,
  output logic               centre_restart,    // one word
  output logic [3:0]         centre_step,
  output logic [2:0]         centre_length,
  output logic [3:0]         centre_turns,
  output logic [7:0]         centre_hysteresis,
  output logic [7:0]         stuck_words,
  output logic [7:0]         bias_words,
  output logic [7:0]         warm_bias_words,
  output logic [15:0]        timeout_bias,
  output logic [15:0]        timeout_cdr,
  output logic [15:0]        timeout_train,
  output logic [15:0]        timeout_dd,
  output logic [7:0]         timeout_warm_cdr,
  output logic [7:0]         timeout_warm_dd,
  output logic [5:0]         min_transitions,
  output logic [2:0]         eye_limit,
  output logic [7:0]         train_words,
  output logic [7:0]         dd_words,
  output logic [7:0]         loss_words
);

  localparam logic [7:0] CONTROL       = 8'h00;
  localparam logic [7:0] STATUS        = 8'h01;
  localparam logic [7:0] TAP_PRE       = 8'h02;
  localparam logic [7:0] TAP_MAIN      = 8'h03;
  localparam logic [7:0] TAP_POST1     = 8'h04;
  localparam logic [7:0] TAP_POST2     = 8'h05;
  localparam logic [7:0] PHASE         = 8'h06;
  localparam logic [7:0] LMS_STEP      = 8'h07;
  localparam logic [7:0] LMS_TARGET    = 8'h08;
  localparam logic [7:0] INITIAL_TAP   = 8'h09;
  localparam logic [7:0] LOOP_GAIN     = 8'h0a;
  localparam logic [7:0] BIAS_LENGTH   = 8'h0b;
  localparam logic [7:0] TIMEOUT_BIAS  = 8'h0c;
  localparam logic [7:0] TIMEOUT_CDR   = 8'h0d;
  localparam logic [7:0] TIMEOUT_TRAIN = 8'h0e;
  localparam logic [7:0] TIMEOUT_DD    = 8'h0f;
  localparam logic [7:0] QUIET         = 8'h10;
  localparam logic [7:0] ERRORS        = 8'h11;
  localparam logic [7:0] LOCK_WORDS    = 8'h12;
  localparam logic [7:0] LOSS          = 8'h13;
  localparam logic [7:0] RATE          = 8'h14;
  localparam logic [7:0] TRACK_GAIN    = 8'h15;
  localparam logic [7:0] LOCK_OFFSET   = 8'h16;
  localparam logic [7:0] LMS_ACTIVE    = 8'h17;
  localparam logic [7:0] CENTRE        = 8'h18;
  localparam logic [7:0] CENTRE_HYST   = 8'h19;
  localparam logic [7:0] CENTRE_OFFSET = 8'h1a;
  localparam logic [7:0] TIMEOUT_WARM  = 8'h1b;
  localparam logic [7:0] HELD_RATE     = 8'h1c;
  localparam logic signed [7:0] LOCK_OFFSET_RESET = 8'sd5;

  logic        write;
  logic [15:0] read_value;
  logic [15:0] tap_read [4];
  logic [15:0] rate_read;

  assign write = reg_en && reg_we;

  // WRITES
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs_mode       <= 1'b0;
      restart         <= 1'b0;
      clear_errors    <= 1'b0;
      clear_timeout   <= 1'b0;
      phase_override  <= 1'b0;
      tap_override    <= 1'b0;
      tap_value       <= {6'd0, 6'd0, 6'd24, 6'd0};
      phase_value     <= '0;
      lms_threshold   <= 6'd10;
      lms_divider     <= 3'd0;
      lms_active_threshold <= 6'd16;
      lms_active_divider   <= 3'd2;
      lms_target      <= 10'd80;
      initial_main    <= 6'd24;
      agree_words     <= 4'd6;
      integral_gain   <= 4'd4;
      tracking_gain   <= 4'd1;
      lock_offset     <= LOCK_OFFSET_RESET;
      centre_enable   <= 1'b1;
      centre_restart  <= 1'b0;
      centre_step     <= 4'd2;
      centre_length   <= 3'd4;
      centre_turns    <= 4'd4;
      centre_hysteresis <= 8'd8;
      stuck_words     <= 8'd64;
      bias_words      <= 8'd5;
      warm_bias_words <= 8'd3;         // the front end wakes in 34.5 to 36.5 ns
      timeout_bias    <= 16'hffff;
      timeout_cdr     <= 16'd128;
      timeout_train   <= 16'd512;
      timeout_dd      <= 16'd128;
      timeout_warm_cdr <= 8'd40;       // with the warm DECISION_DIRECTED's, a fallback leaves the cold
      timeout_warm_dd  <= 8'd12;       // path 67 words of the 2 us training time
      min_transitions <= 6'd4;
      eye_limit       <= 3'd1;
      train_words     <= 8'd32;
      dd_words        <= 8'd8;
      loss_words      <= 8'd16;
    end else begin
      restart       <= write && reg_addr == CONTROL && reg_wdata[1];
      clear_errors  <= write && reg_addr == CONTROL && reg_wdata[4];
      clear_timeout <= write && reg_addr == STATUS && reg_wdata[3];
      centre_restart <= write && reg_addr == CENTRE && reg_wdata[1];
      if (write) begin
        case (reg_addr)
          CONTROL: begin
            prbs_mode      <= reg_wdata[0];
            phase_override <= reg_wdata[2];
            tap_override   <= reg_wdata[3];
          end
          TAP_PRE:       tap_value[0]  <= reg_wdata[5:0];
          TAP_MAIN:      tap_value[1]  <= reg_wdata[5:0];
          TAP_POST1:     tap_value[2]  <= reg_wdata[5:0];
          TAP_POST2:     tap_value[3]  <= reg_wdata[5:0];
          PHASE:         phase_value   <= reg_wdata[6:0];
          LMS_STEP: begin
            lms_threshold <= reg_wdata[5:0];
            lms_divider   <= reg_wdata[10:8];
          end
          LMS_TARGET:    lms_target    <= reg_wdata[9:0];
          INITIAL_TAP:   initial_main  <= reg_wdata[5:0];
          LOOP_GAIN: begin
            agree_words   <= reg_wdata[3:0];
            integral_gain <= reg_wdata[7:4];
            stuck_words   <= reg_wdata[15:8];
          end
          BIAS_LENGTH: begin
            bias_words      <= reg_wdata[7:0];
            warm_bias_words <= reg_wdata[15:8];
          end
          TIMEOUT_BIAS:  timeout_bias  <= reg_wdata;
          TIMEOUT_CDR:   timeout_cdr   <= reg_wdata;
          TIMEOUT_TRAIN: timeout_train <= reg_wdata;
          TIMEOUT_DD:    timeout_dd    <= reg_wdata;
          QUIET: begin
            min_transitions <= reg_wdata[5:0];
            eye_limit       <= reg_wdata[10:8];
          end
          LOCK_WORDS: begin
            train_words <= reg_wdata[7:0];
            dd_words    <= reg_wdata[15:8];
          end
          LOSS:          loss_words    <= reg_wdata[7:0];
          TRACK_GAIN:    tracking_gain <= reg_wdata[3:0];
          LOCK_OFFSET:   lock_offset   <= reg_wdata[7:0];
          LMS_ACTIVE: begin
            lms_active_threshold <= reg_wdata[5:0];
            lms_active_divider   <= reg_wdata[10:8];
          end
          CENTRE: begin
            centre_enable <= reg_wdata[0];
            centre_step   <= reg_wdata[7:4];
            centre_length <= reg_wdata[10:8];
            centre_turns  <= reg_wdata[15:12];
          end
          CENTRE_HYST:   centre_hysteresis <= reg_wdata[7:0];
          TIMEOUT_WARM: begin
            timeout_warm_cdr <= reg_wdata[7:0];
            timeout_warm_dd  <= reg_wdata[15:8];
          end
          default: ;
        endcase
      end
    end
  end

  // READS
  for (genvar j = 0; j < 4; j++) begin : g_tap_read
    assign tap_read[j] = {2'd0, tap[j], 2'd0, tap_value[j]};
  end

  assign rate_read = {{5{rate[10]}}, rate};

  always_comb begin
    case (reg_addr)
      CONTROL:       read_value = {11'd0, 1'b0, tap_override, phase_override, 1'b0, prbs_mode};
      STATUS:        read_value = {8'd0, warm, quiet, reference_lock, loop_locked, timeout, state};
      TAP_PRE:       read_value = tap_read[0];
      TAP_MAIN:      read_value = tap_read[1];
      TAP_POST1:     read_value = tap_read[2];
      TAP_POST2:     read_value = tap_read[3];
      PHASE:         read_value = {1'b0, phase_code, 1'b0, phase_value};
      LMS_STEP:      read_value = {5'd0, lms_divider, 2'd0, lms_threshold};
      LMS_TARGET:    read_value = {6'd0, lms_target};
      INITIAL_TAP:   read_value = {10'd0, initial_main};
      LOOP_GAIN:     read_value = {stuck_words, integral_gain, agree_words};
      BIAS_LENGTH:   read_value = {warm_bias_words, bias_words};
      TIMEOUT_BIAS:  read_value = timeout_bias;
      TIMEOUT_CDR:   read_value = timeout_cdr;
      TIMEOUT_TRAIN: read_value = timeout_train;
      TIMEOUT_DD:    read_value = timeout_dd;
      QUIET:         read_value = {5'd0, eye_limit, 2'd0, min_transitions};
      ERRORS:        read_value = error_count;
      LOCK_WORDS:    read_value = {dd_words, train_words};
      LOSS:          read_value = {8'd0, loss_words};
      RATE:          read_value = rate_read;
      TRACK_GAIN:    read_value = {12'd0, tracking_gain};
      LOCK_OFFSET:   read_value = {8'd0, lock_offset};
      LMS_ACTIVE:    read_value = {5'd0, lms_active_divider, 2'd0, lms_active_threshold};
      CENTRE:        read_value = {centre_turns, 1'b0, centre_length, centre_step, 1'b0, centred, 1'b0, centre_enable};
      CENTRE_HYST:   read_value = {8'd0, centre_hysteresis};
      CENTRE_OFFSET: read_value = {8'd0, centre};
      TIMEOUT_WARM:  read_value = {timeout_warm_dd, timeout_warm_cdr};
      HELD_RATE:     read_value = {rate_span, 2'd0, held_rate};
      default:       read_value = '0;
    endcase
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)      reg_rdata <= '0;
    else if (reg_en) reg_rdata <= read_value;
  end

endmodule
