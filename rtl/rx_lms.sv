// Sign-sign LMS of the pre- and post-cursor taps on the samples near the decision threshold, with the count of small outputs in a word.
module rx_lms (
  input  logic                  word_clk,
  input  logic                  rst_n,
  input  logic [31:0][10:0]     y,              // equaliser output, two's complement
  input  logic [31:0]           decision,       // of the same samples
  input  logic [31:0][2:0]      code,           // equaliser input of the same samples
  input  logic [31:0]           reference,      // expected bits of the same samples in training
  input  logic                  use_reference,
  input  logic                  enable,
  input  logic                  load_initial,   // taps to their cold-start values
  input  logic signed [5:0]     initial_main,   // main tap, held
  input  logic [9:0]            target,         // |y| below half of it counts as small
  input  logic [5:0]            threshold,      // summed correlation that steps a tap, in units of 2^divider
  input  logic [2:0]            divider,
  output logic signed [5:0]     tap_pre,
  output logic signed [5:0]     tap_main,
  output logic signed [5:0]     tap_post1,
  output logic signed [5:0]     tap_post2,
  output logic [2:0]            small_count     // of samples 0, 5 .. 30 of the word before, those with |y| below target / 2
);

  localparam int SAMPLES = 31;                  // the pre-cursor needs sample n + 1
  localparam int STALE_WORDS = 4;               // words whose correlations still speak of a tap's old value

  logic [31:0]        x_sign;                   // code signs of the compared word
  logic [31:0]        code_sign;
  logic [31:0]        marginal;                 // decided wrongly, or a y within the main tap of zero
  logic [31:0]        counted;                  // marginal samples of the compared word
  logic [31:0]        e_positive;               // their error signs, -a
  logic [1:0]         tail;                     // signs of samples 30 and 31 of the word before it
  logic [33:0]        x_positive;               // x_positive[n + 2] is sample n, from n = -2
  logic [31:0][9:0]   magnitude;
  logic [9:0]         reach [2];                // the main tap against a magnitude, for y >= 0 and y < 0
  logic [2:0]         small_samples;
  logic [6:0]         below_half;
  logic [5:0]         active;                   // counted samples of the word
  logic [5:0]         agree [4];
  logic signed [6:0]  correlation [4];          // 2 agree - active
  logic signed [6:0]  correlation_held [4];     // registered, a word later
  logic               held_valid;
  logic signed [15:0] accumulated [4];
  logic signed [15:0] accumulated_next [4];
  logic signed [15:0] limit;
  logic signed [5:0]  tap [4];                   // pre, main, post1, post2
  logic signed [5:0]  tap_next [4];
  logic [3:0]         up, down;                 // steps found this word
  logic [3:0]         pending_up, pending_down; // steps of the word before
  logic [3:0][2:0]    settle;                   // words until a tap's new value reaches the correlations
  logic [3:0]         moved;

  // OUTPUT LEVELS
  // A negative y is taken in ones' complement, |y| - 1, so that the
  // comparisons below also serve a zero with no incrementer. Seven samples
  // spread over all four slices are enough for the count of small outputs.
  assign reach[0] = {4'd0, tap_main};
  assign reach[1] = {4'd0, tap_main} - 10'd1;

  for (genvar n = 0; n < 32; n++) begin : g_level
    logic expected;

    assign magnitude[n] = y[n][9:0] ^ {10{y[n][10]}};
    assign code_sign[n] = code[n][2];
    assign expected     = use_reference ? reference[n] : decision[n];
    assign marginal[n]  = expected != decision[n] || magnitude[n] < reach[y[n][10]];
  end

  for (genvar m = 0; m < 7; m++) begin : g_small
    assign below_half[m] = {magnitude[5*m], 1'b0} < {1'b0, target};
  end

  always_comb begin
    small_samples = '0;
    for (int m = 0; m < 7; m++) small_samples = small_samples + {2'd0, below_half[m]};
  end

  // ERROR SIGNS
  // Only samples decided wrongly or within the main tap's weight of the
  // threshold move the taps, each towards a larger a y, so e = -a. Across
  // the whole eye the least mean error would cancel post-cursors of under
  // half a code step with code-sized corrections, and the 3-bit quantiser
  // then misdecides samples near the threshold; here a tap moves only
  // while such samples call for it. The signs, the codes' signs and the
  // count of small outputs are registered, so the adaptation works one
  // word behind the equaliser.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      counted     <= '0;
      e_positive  <= '0;
      x_sign      <= '0;
      tail        <= '0;
      small_count <= '0;
    end else begin
      counted     <= marginal;
      e_positive  <= use_reference ? ~reference : ~decision;
      x_sign      <= code_sign;
      tail        <= x_sign[31:30];
      small_count <= small_samples;
    end
  end

  // SIGN PRODUCTS
  // Tap j pairs e[n] with x_positive[n + 3 - j].
  assign x_positive = {x_sign, tail};

  always_comb begin
    active = '0;
    for (int n = 0; n < SAMPLES; n++) active = active + {5'd0, counted[n]};
    for (int j = 0; j < 4; j++) begin
      agree[j] = '0;
      for (int n = 0; n < SAMPLES; n++)
        agree[j] = agree[j] + {5'd0, counted[n] && e_positive[n] == x_positive[n+3-j]};
      correlation[j] = $signed({agree[j], 1'b0}) - $signed({1'b0, active});
    end
  end

  // TAP STEPS
  // Each tap sums its correlation over the words since its last step and
  // steps once the sum passes the limit, so rare marginal samples still
  // move it and no dead zone is left for a tap to stall in. The main tap
  // is held, because only the ratios of the taps set the decisions. A step
  // is held back for one word and dropped when that word is frozen, because
  // the word in which a far end goes quiet still holds some data.
  assign tap[0] = tap_pre;
  assign tap[1] = tap_main;
  assign tap[2] = tap_post1;
  assign tap[3] = tap_post2;
  assign limit  = 16'(threshold) <<< divider;

  // The correlations are registered ahead of the sums, because the masked
  // counts and the 16-bit sum do not fit in one word at the slow corner.
  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      held_valid <= 1'b0;
      for (int j = 0; j < 4; j++) correlation_held[j] <= '0;
    end else begin
      held_valid <= enable && !load_initial;
      for (int j = 0; j < 4; j++) correlation_held[j] <= correlation[j];
    end
  end

  // SETTLING
  // A tap's step reaches the sums four words later (the FFE's multiples,
  // its output, the error signs and the correlations are registered), so
  // the correlations in between still speak of the old tap and are not
  // added.
  always_comb begin
    for (int j = 0; j < 4; j++) begin
      accumulated_next[j] = accumulated[j] + 16'(correlation_held[j]);
      down[j] = j != 1 && held_valid && settle[j] == 3'd0 && accumulated_next[j] > limit;
      up[j]   = j != 1 && held_valid && settle[j] == 3'd0 && accumulated_next[j] < -limit;
      tap_next[j] = tap[j];
      if (pending_down[j] && tap[j] != -6'sd32) tap_next[j] = tap[j] - 6'sd1;
      if (pending_up[j] && tap[j] != 6'sd31)    tap_next[j] = tap[j] + 6'sd1;
      moved[j] = tap_next[j] != tap[j];
    end
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_pre      <= 6'sd0;
      tap_main     <= 6'sd24;
      tap_post1    <= 6'sd0;
      tap_post2    <= 6'sd0;
      pending_up   <= '0;
      pending_down <= '0;
      settle       <= '0;
      for (int j = 0; j < 4; j++) accumulated[j] <= '0;
    end else begin
      if (load_initial) begin
        tap_pre      <= 6'sd0;
        tap_main     <= initial_main;
        tap_post1    <= 6'sd0;
        tap_post2    <= 6'sd0;
        pending_up   <= '0;
        pending_down <= '0;
        settle       <= {4{3'(STALE_WORDS)}};
        for (int j = 0; j < 4; j++) accumulated[j] <= '0;
      end else if (enable) begin
        tap_pre      <= tap_next[0];
        tap_main     <= initial_main;
        tap_post1    <= tap_next[2];
        tap_post2    <= tap_next[3];
        pending_up   <= up & ~moved;
        pending_down <= down & ~moved;
        for (int j = 0; j < 4; j++) begin
          settle[j] <= moved[j] ? 3'(STALE_WORDS) : settle[j] - {2'd0, settle[j] != 3'd0};
          if (moved[j] || up[j] || down[j])
            accumulated[j] <= '0;
          else if (held_valid && settle[j] == 3'd0)
            accumulated[j] <= accumulated_next[j];
        end
      end else begin
        pending_up   <= '0;
        pending_down <= '0;
      end
    end
  end

endmodule
