`timescale 1ps/1ps

module lane_tb;

  localparam int  PERIOD     = 2000;
  localparam int  PHASE_STEP = 500;
  localparam int  FIRST_EDGE = 250;
  localparam real UI         = 500.0;
  localparam real STEP       = 15.625;     // ps per code
  localparam int  MAX_BITS   = 1 << 20;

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

  real         ppm, first_bit, noise_mv, scale, far_quiet_from, far_quiet_to, payload_from;
  int          seed, payload, payload_seed, centre_rates;
  logic        bits [MAX_BITS];
  logic        payload_bits [MAX_BITS];
  realtime     afe_on_since;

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

  // FAR END AND CHANNEL
  // Pulse of 300 mV with a slow post-cursor tail, in volts against UI.
  function automatic real pulse(input real u);
    real value;
    value = 0.30 * $exp(-(u / 0.6) * (u / 0.6));
    if (u > 0.0) value += 0.10 * (1.0 - $exp(-u / 0.3)) * $exp(-u / 1.2);
    return value;
  endfunction

  function automatic real line_at(input real t);
    real bit_time, value;
    int  centre;
    bit_time = UI * (1.0 + ppm * 1e-6);
    centre = int'($floor((t - first_bit) / bit_time));
    value = 0.0;
    for (int n = centre - 6; n <= centre + 3; n++) begin
      if (n >= 0 && n < MAX_BITS) begin
        real t_n;
        t_n = first_bit + n * bit_time;
        if (!(t_n >= far_quiet_from && t_n < far_quiet_to))
          value += scale * ((t_n >= payload_from ? payload_bits[n] : bits[n]) ? 1.0 : -1.0)
                   * pulse((t - t_n) / bit_time);
      end
    end
    return value;
  endfunction

  // APPLIED PHASE
  // The recovered clocks move continuously, so the code is unwrapped: a
  // step from 127 to 0 delays the sampling by one step, not by a period
  // less one step, which would slip four bits.
  int   unwrapped_code;
  logic [6:0] last_code;

  initial begin
    unwrapped_code = 0;
    last_code = 0;
  end

  always @(phase_code) begin
    unwrapped_code += ((int'(phase_code) - int'(last_code) + 64 + 128) % 128) - 64;
    last_code = phase_code;
  end

  // SLICES
  // Each slice samples at its edge delayed by the applied code and shows
  // its thermometer 0.5 ns later. Until the front end has been biased for
  // 25 ns with the clocks on, the slices show zeros.
  always @(posedge en_afe) afe_on_since = $realtime;

  for (genvar k = 0; k < 4; k++) begin : g_slice
    initial d[k] = '0;
    always @(posedge ck[k]) begin
      real v;
      logic [6:0] thermometer;
      v = line_at($realtime + unwrapped_code * STEP)
          + noise_mv * 1e-3 * $dist_normal(seed, 0, 1000) / 1000.0;
      for (int j = 0; j < 7; j++) thermometer[j] = v > (j - 3) * 0.1;
      #(500);
      if (en_afe && en_clk && $realtime - afe_on_since > 25000.0) d[k] = thermometer;
      else d[k] = '0;
    end
  end

  // REGISTER PORT
  task automatic write_register(input logic [7:0] address, input logic [15:0] value);
    @(negedge word_clk);
    reg_en = 1; reg_we = 1; reg_addr = address; reg_wdata = value;
    @(negedge word_clk);
    reg_en = 0; reg_we = 0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [15:0] value);
    @(negedge word_clk);
    reg_en = 1; reg_we = 0; reg_addr = address;
    @(negedge word_clk);
    reg_en = 0;
    value = reg_rdata;
  endtask

  // Waits up to limit words for state, or for a time-out in OFF; returns
  // the time in ns, or -1.
  task automatic wait_state(input logic [2:0] wanted, input int limit, output real at_ns);
    at_ns = -1.0;
    for (int w = 0; w < limit; w++) begin
      @(posedge word_clk);
      #1;
      if (state == wanted) begin
        at_ns = $realtime / 1000.0;
        return;
      end
      if (state == 3'd0 && timeout) return;
    end
  endtask

  // Counts checker errors over words of PRBS test mode.
  task automatic count_errors(input int words, output int errors);
    logic [15:0] value;
    write_register(8'h00, 16'h0011);
    write_register(8'h00, 16'h0001);
    repeat (words) @(posedge word_clk);
    read_register(8'h11, value);
    errors = value;
    write_register(8'h00, 16'h0000);
  endtask

  // Peak-to-peak code over words, and the words of them spent in ACTIVE.
  task automatic code_span(input int words, output int span, output int held);
    int low, high, unwrapped, last;
    last = phase_code;
    unwrapped = last;
    low = last;
    high = last;
    held = 0;
    repeat (words) begin
      @(posedge word_clk);
      #1;
      held += state == 3'd5;
      unwrapped += ((int'(phase_code) - last + 64 + 128) % 128) - 64;
      last = phase_code;
      if (unwrapped < low) low = unwrapped;
      if (unwrapped > high) high = unwrapped;
    end
    span = high - low;
  endtask

  // With +centre_rates=1, reads RATE and then CENTRE every four words in
  // CENTRE and prints "centre_rate CENTRED RATE" for each pair. RATE is read
  // first, so a CENTRED of 0 also holds for the rate read before it.
  task automatic watch_centre_rate();
    logic [15:0] rate_value, control;
    for (int w = 0; w < 4000 && state != 3'd7; w++) @(posedge word_clk);
    while (state == 3'd7) begin
      read_register(8'h14, rate_value);
      read_register(8'h18, control);
      $display("centre_rate %0d %0d", control[2], $signed(rate_value));
    end
  endtask

  // Prints "name value" lines and "state time_ns state" on each change.
  always @(state) $display("state %0.1f %0d", $realtime / 1000.0, state);

  initial begin
    real   cold_ns, idle_exit_ns, start_ns, idle_ns, active_ns;
    int    errors, span, held, quiet_before_ns;
    logic [15:0] value;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("offset_ui=%f", first_bit)) first_bit = 0.0;
    if (!$value$plusargs("noise_mv=%f", noise_mv)) noise_mv = 0.0;
    if (!$value$plusargs("scale=%f", scale)) scale = 1.0;
    if (!$value$plusargs("idle_ns=%f", idle_ns)) idle_ns = 1000.0;
    if (!$value$plusargs("active_ns=%f", active_ns)) active_ns = 1024.0;
    if (!$value$plusargs("quiet_ns=%d", quiet_before_ns)) quiet_before_ns = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("payload=%d", payload)) payload = 0;
    if (!$value$plusargs("centre_rates=%d", centre_rates)) centre_rates = 0;
    payload_seed = seed;
    first_bit = 1000.0 + first_bit * UI;
    far_quiet_from = 1e18;
    far_quiet_to = 1e18;
    payload_from = 1e18;
    begin
      logic [6:0] history;
      history = 7'h7f;
      for (int n = 0; n < MAX_BITS; n++) begin
        bits[n] = history[5] ^ history[6];
        history = {history[5:0], bits[n]};
        payload_bits[n] = $random(payload_seed) & 1;
      end
    end

    rst_n = 0;
    link_en = 0;
    cm_valid = 1;
    {reg_en, reg_we, reg_addr, reg_wdata} = '0;
    afe_on_since = 0;
    #(20 * PERIOD);
    rst_n = 1;
    repeat (4) @(posedge word_clk);

    // REGISTER SETTINGS
    // +write=AAVVVV writes value VVVV (hex) to address AA, up to four times.
    for (int i = 0; i < 4; i++) begin
      int setting;
      string key;
      key = i == 0 ? "write=%h" : i == 1 ? "write1=%h" : i == 2 ? "write2=%h" : "write3=%h";
      if ($value$plusargs(key, setting)) write_register(setting[23:16], setting[15:0]);
    end

    // COLD START
    start_ns = $realtime / 1000.0;
    link_en = 1;
    if (centre_rates != 0) watch_centre_rate();
    wait_state(3'd5, 12000, cold_ns);
    $display("cold_start_ns %0.1f", cold_ns < 0 ? -1.0 : cold_ns - start_ns);
    if (cold_ns < 0) begin
      $display("timeout %0d", timeout);
      $finish;
    end
    $display("taps %0d %0d %0d %0d", $signed(tap_pre), $signed(tap_main), $signed(tap_post1), $signed(tap_post2));

    // With +payload=1 the far end sends random data from here on.
    if (payload != 0) payload_from = $realtime;
    code_span(int'(active_ns / 16.0), span, held);
    $display("active_code_pp %0d", span);
    $display("active_held %0d %0d", held, int'(active_ns / 16.0));
    count_errors(64, errors);
    $display("active_errors %0d", errors);
    $display("active_state %0d", state);

    // IDLE AND EXIT
    // The taps are read once the last data word has left the pipeline.
    if (quiet_before_ns > 0) begin
      far_quiet_from = $realtime;
      far_quiet_to = 1e18;
      #(200000);
      $display("quiet_taps %0d %0d %0d %0d", $signed(tap_pre), $signed(tap_main), $signed(tap_post1), $signed(tap_post2));
      #(quiet_before_ns * 1000 - 200000);
    end
    read_register(8'h14, value);
    $display("idle_rate %0d", $signed(value));
    link_en = 0;
    wait_state(3'd6, 10, idle_exit_ns);
    $display("idle_code %0d", phase_code);
    $display("idle_taps %0d %0d %0d %0d", $signed(tap_pre), $signed(tap_main), $signed(tap_post1), $signed(tap_post2));
    #(idle_ns * 1000.0);
    far_quiet_to = $realtime;
    $display("idle_exit_code %0d", phase_code);
    start_ns = $realtime / 1000.0;
    link_en = 1;
    wait_state(3'd5, 4000, idle_exit_ns);
    $display("idle_exit_ns %0.1f", idle_exit_ns < 0 ? -1.0 : idle_exit_ns - start_ns);
    $display("taps %0d %0d %0d %0d", $signed(tap_pre), $signed(tap_main), $signed(tap_post1), $signed(tap_post2));
    count_errors(64, errors);
    $display("exit_errors %0d", errors);
    read_register(8'h14, value);
    $display("rate %0d", $signed(value));
    $display("timeout %0d", timeout);
    $finish;
  end

endmodule
