// Deserialiser from four-sample groups at ck[0] to 32-sample words at ck[0]/8.
module rx_deserialiser (
  input  logic             ck0,
  input  logic             rst_n_ck0,
  input  logic             rst_n_word,   // synchronised to word_clk
  input  logic [3:0][6:0]  group,
  output logic             word_clk,
  output logic [31:0][6:0] word,         // thermometers, index 0 earliest
  output logic [6:0]       word_next     // first thermometer of the following word
);

  logic [2:0]            count;
  logic [7:0][3:0][6:0]  history;        // index 0 oldest period
  logic [31:0][6:0]      hold;
  logic [6:0]            hold_next;
  logic                  load;             // count is 2

  // WORD CLOCK
  // word_clk is count[2], rising on the ck[0] edge where count goes from 3 to 4.
  always_ff @(posedge ck0 or negedge rst_n_ck0) begin
    if (!rst_n_ck0) count <= '0;
    else            count <= count + 3'd1;
  end

  // The flow puts the word clock's generated clock on this buffer's output,
  // because one on the divider flop's own output stops the clock tree builder.
`ifdef FIGRIX_KIT_CELLS
  sky130_fd_sc_hd__clkbuf_4 u_word_clock_buffer (.A(count[2]), .X(word_clk));
`else
  assign word_clk = count[2];
`endif

  // GROUP HISTORY
  always_ff @(posedge ck0 or negedge rst_n_ck0) begin
    if (!rst_n_ck0) history <= '0;
    else            history <= {group, history[7:1]};
  end

  // HOLD REGISTER
  // Loaded one ck[0] cycle before word_clk rises and then left alone for
  // eight cycles, so the word_clk capture below has 2 ns of setup and 14 ns
  // of hold. Timing analysis sees the hold check of every ck[0] edge on
  // hold -> word, so the flow must declare it a multicycle path and not
  // repair it.
  // The load is decoded a cycle early into a flop of its own, because it
  // fans out to every hold flop and count's decoder on top does not fit in
  // one ck[0] cycle at the slow corner.
  always_ff @(posedge ck0 or negedge rst_n_ck0) begin
    if (!rst_n_ck0) load <= 1'b0;
    else            load <= count == 3'd1;
  end

  always_ff @(posedge ck0 or negedge rst_n_ck0) begin
    if (!rst_n_ck0) begin
      hold      <= '0;
      hold_next <= '0;
    end else if (load) begin
      hold      <= history;
      hold_next <= group[0];
    end
  end

  // WORD CLOCK DOMAIN
  always_ff @(posedge word_clk or negedge rst_n_word) begin
    if (!rst_n_word) begin
      word      <= '0;
      word_next <= '0;
    end else begin
      word      <= hold;
      word_next <= hold_next;
    end
  end

endmodule
