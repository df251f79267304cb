// Lock offset that centres the phase loop on the eye, found by moving it either side in ACTIVE.
module rx_lock_centre (
  input  logic                  word_clk,
  input  logic                  rst_n,
  input  logic [31:0][2:0]      code,           // word register
  input  logic                  enable,         // CENTRE with data and the loop free
  input  logic                  load,           // centre back to start
  input  logic signed [7:0]     start,
  input  logic [3:0]            step,           // detector units each side of the centre at first, up to 11
  input  logic [2:0]            length,         // 2^(length + 3) words each side, 0 to 6
  input  logic [7:0]            hysteresis,     // amplitude sums closer than this are equal
  input  logic [3:0]            turns,          // turns before the centre holds
  output logic signed [7:0]     offset,         // to the detector
  output logic signed [7:0]     centre,
  output logic                  centred
);

  localparam logic signed [7:0] LIMIT = 8'sd96;
  localparam logic [3:0]        WIDEN = 4'd4;   // units that equal sides may add to the step

  logic [31:0][1:0] magnitude;
  logic [6:0]       amplitude;                 // sum of the word's code magnitudes
  logic [6:0]       amplitude_sum;
  logic [10:0]      position;                  // word within one side
  logic [10:0]      last_word;
  logic             late;                      // which side is measured
  logic             counting;
  logic [16:0]      sum, total, early_sum;
  logic signed [17:0] difference;
  logic signed [1:0]  move, last_move;
  logic [3:0]       count;
  logic [3:0]       spread;                    // units each side of the centre
  logic signed [7:0] next_offset;

  // CODE MAGNITUDES
  // (|2c - 7| - 1) / 2 of a 3-bit code, 0 for codes 3 and 4, limited to 2 so
  // that codes 0 and 7 count as 1 and 6. The outermost comparators' offsets
  // moved the balance of the full magnitude by up to 35 ps from a part's
  // bathtub centre at ss in the model, against 17 ps without them, while the
  // centres of the parts' bathtubs lie within 8 ps of each other.
  for (genvar n = 0; n < 32; n++) begin : g_magnitude
    logic [1:0] full;

    assign full         = code[n][2] ? code[n][1:0] : ~code[n][1:0];
    assign magnitude[n] = {full[1], full[0] & ~full[1]};
  end

  always_comb begin
    amplitude_sum = '0;
    for (int n = 0; n < 32; n++) amplitude_sum = amplitude_sum + {5'd0, magnitude[n]};
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) amplitude <= '0;
    else        amplitude <= amplitude_sum;
  end

  // SIDES
  // Each side starts with a quarter of its words unmeasured, while the loop
  // moves to the new offset. Any freeze starts the pair again.
  assign last_word  = (11'd8 << length) - 11'd1;
  assign counting   = position >= (11'd2 << length);
  assign total      = sum + {10'd0, amplitude};
  assign difference = $signed({1'b0, early_sum}) - $signed({1'b0, total});

  always_comb begin
    move = 2'sd0;
    if (difference > $signed({10'd0, hysteresis}))       move = 2'sd1;
    else if (difference < -$signed({10'd0, hysteresis})) move = -2'sd1;
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n) begin
      centre    <= '0;
      centred   <= 1'b0;
      position  <= '0;
      late      <= 1'b0;
      sum       <= '0;
      early_sum <= '0;
      last_move <= '0;
      count     <= '0;
      spread    <= '0;
    end else if (load) begin
      centre    <= start;
      centred   <= 1'b0;
      position  <= '0;
      late      <= 1'b0;
      sum       <= '0;
      last_move <= '0;
      count     <= '0;
      spread    <= step;
    end else if (!enable || centred) begin
      position <= '0;
      late     <= 1'b0;
      sum      <= '0;
    end else begin
      position <= position + 11'd1;
      if (counting) sum <= total;
      if (position == last_word) begin
        position <= '0;
        late     <= !late;
        sum      <= '0;
        if (!late) begin
          early_sum <= total;
        end else begin
          // A larger offset locks earlier, so the centre moves towards the side
          // with the larger amplitude.
          if (move == 2'sd1 && centre < LIMIT)   centre <= centre + 8'sd1;
          if (move == -2'sd1 && centre > -LIMIT) centre <= centre - 8'sd1;
          if (move != 2'sd0) last_move <= move;

          // Equal sides widen the step until it finds a slope, because where the
          // detector's gain is high a small offset barely moves the lock. They
          // count as a turn only at the widest step. A reversal counts and
          // brings the step back.
          if (move == 2'sd0 && {1'b0, spread} < {1'b0, step} + {1'b0, WIDEN}) begin
            spread <= spread + 4'd1;
          end else if (move == 2'sd0) begin
            count   <= count + 4'd1;
            centred <= count + 4'd1 >= turns;
          end else if (last_move != 2'sd0 && move != last_move) begin
            count   <= count + 4'd1;
            centred <= count + 4'd1 >= turns;
            spread  <= step;
          end
        end
      end
    end
  end

  // OFFSET
  // A pause takes the offset back to the centre, which lies between the two
  // sides' locks, so a code held through IDLE on either side, or between them,
  // is at most half their distance from the detector's target when the lane
  // wakes.
  always_comb begin
    next_offset = centre;
    if (!centred) next_offset = late ? centre - 8'(spread) : centre + 8'(spread);
  end

  always_ff @(posedge word_clk or negedge rst_n) begin
    if (!rst_n)      offset <= '0;
    else if (load)   offset <= start;
    else             offset <= enable ? next_offset : centre;
  end

endmodule
