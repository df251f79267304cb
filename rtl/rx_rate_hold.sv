// Held rate of the phase loop, which turns the code through IDLE.
module rx_rate_hold (
  input  logic               word_clk,
  input  logic               rst_n,
  input  logic               clear,          // cold start: forget the measured rate
  input  logic               active,         // ACTIVE: the filter averages; elsewhere it follows the integral
  input  logic               measure,        // a word of ACTIVE on which the loop tracks data
  input  logic               step_up,        // the applied code's step in this word
  input  logic               step_down,
  input  logic signed [10:0] rate,           // the loop's integral, steps per word with 10 fractional bits
  output logic signed [10:0] held_rate,      // same units
  output logic [2:0]         span            // longest span measured since the last cold start: 0 none,
                                             // 1 to 4 for 128, 256, 512 and 1,024 words
);

  localparam int BLOCK_LOG  = 6;            // 64 words a block: a side of the centring at its default length,
                                            // and 4 codes of dither average to under one
  localparam int SETTLE_LOG = 7;            // ACTIVE words before the first window, while the slow gear and the
                                            // integral's low gain settle the loop's lag from training
  localparam int FILTER_LOG = 6;            // the integral's filter averages over about 64 words
  localparam int WINDOW     = 1024 + (1 << BLOCK_LOG);

  logic [10:0]        word;                 // word of the window
  logic [SETTLE_LOG:0] settled;             // ACTIVE words since training, up to 2^SETTLE_LOG
  logic signed [11:0] position;             // applied steps since the window started, |position| < WINDOW
  logic signed [19:0] early, late;          // sums of the positions over the early and the late block
  logic signed [19:0] late_next, difference, rounded;
  logic               late_block, late_end;
  logic [2:0]         late_span;            // span of the late block that ends in this word
  logic signed [10:0] window_rate;
  logic signed [10:0] measured_rate;
  logic signed [16:0] filtered;             // the integral's low-pass, FILTER_LOG more fractional bits
  logic signed [10:0] filtered_rate;

  // WINDOW
  // The integral wanders with its gain, so the rate is measured from the
  // applied code instead: the mean position over an early and a late block
  // of a window, divided by the words between them, which averages the
  // dither away. A block is one side of the lock centring and each span is
  // whole pairs of sides, so both blocks see the same side. A longer span
  // replaces a shorter one, never the reverse.
  // Late blocks: words 128 to 191, 256 to 319, 512 to 575 and 1,024 to 1,087.
  assign late_block = word[10] || word[9] && word[8:6] == 3'd0 || word[9:8] == 2'b01 && word[7:6] == 2'd0
                      || word[9:7] == 3'b001 && word[6] == 1'b0;
  assign late_end   = late_block && word[5:0] == 6'd63;
  assign late_span  = word[10] ? 3'd4 : word[9] ? 3'd3 : word[8] ? 3'd2 : 3'd1;
  assign late_next  = late + 20'(position);
  assign difference = late_next - early;

  always_comb begin
    // From a difference of sums over 64 words to 10 fractional bits of a
    // step per word: times 1,024 / (64 * span).
    case (late_span)
      3'd1:    rounded = (difference + 20'sd4)  >>> 3;
      3'd2:    rounded = (difference + 20'sd8)  >>> 4;
      3'd3:    rounded = (difference + 20'sd16) >>> 5;
      default: rounded = (difference + 20'sd32) >>> 6;
    endcase
    if (rounded > 20'sd1023)       window_rate = 11'sd1023;
    else if (rounded < -20'sd1023) window_rate = -11'sd1023;
    else                           window_rate = 11'(rounded);
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)                      settled <= '0;
    else if (!active)                settled <= '0;
    else if (!settled[SETTLE_LOG])   settled <= settled + 1'b1;
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      word          <= '0;
      position      <= '0;
      early         <= '0;
      late          <= '0;
      measured_rate <= '0;
      span          <= '0;
    end else if (clear || !measure || !settled[SETTLE_LOG]) begin
      // Any other word starts the window again, so both blocks see one steady lock.
      word     <= '0;
      position <= '0;
      early    <= '0;
      late     <= '0;
      if (clear) begin
        measured_rate <= '0;
        span          <= '0;
      end
    end else begin
      word     <= word == 11'(WINDOW - 1) ? 11'd0 : word + 11'd1;
      position <= word == 11'(WINDOW - 1) ? 12'sd0
                  : position + (step_up ? 12'sd1 : 12'sd0) - (step_down ? 12'sd1 : 12'sd0);
      if (word < 11'(1 << BLOCK_LOG)) early <= early + 20'(position);
      if (word == 11'(WINDOW - 1))    early <= '0;
      if (late_block)                 late  <= late_end ? 20'sd0 : late_next;
      if (late_end && late_span >= span) begin
        measured_rate <= window_rate;
        span          <= late_span;
      end
    end
  end

  // FILTERED INTEGRAL
  // Out of ACTIVE the filter holds the integral itself; in ACTIVE, where the
  // integral's gain is lowest, filtered / 2^FILTER_LOG follows it with a time
  // constant of 2^FILTER_LOG words.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)       filtered <= '0;
    else if (!active) filtered <= 17'(rate) <<< FILTER_LOG;
    else if (measure) filtered <= filtered + 17'(rate) - (filtered >>> FILTER_LOG);
  end

  assign filtered_rate = 11'((filtered + (17'sd1 <<< (FILTER_LOG - 1))) >>> FILTER_LOG);
  assign held_rate     = span != 3'd0 ? measured_rate : filtered_rate;

endmodule
