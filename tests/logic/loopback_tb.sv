// Two dies of slice_logic trained over an ideal channel

`timescale 1ns / 1ps

module loopback_tb;
  import slice_pkg::*;

  localparam int  WireBits   = 262144;
  localparam real ClockPath  = 0.63;   // die R's clock behind die L's
  localparam real TxLatency  = 0.35;
  localparam real DelayStep  = 0.072;
  localparam real EyeLow     = 0.3;
  localparam real EyeHigh    = 0.8;
  localparam real SkewNs     = 1000.0;
  localparam int  UserWords  = 1500;

  // reference windows (codes that read the far bit without error) and slicer offsets in LSB
  int  refh_low  [2] = '{24, 30};
  int  refh_high [2] = '{36, 40};
  int  refl_low  [2] = '{20, 22};
  int  refl_high [2] = '{29, 34};
  real offset_n0 [2] = '{5.3, -2.6};
  real offset_n1 [2] = '{-12.7, 8.4};
  real offset_p0 [2] = '{0.4, 17.2};
  real offset_p1 [2] = '{-3.6, -6.3};
  real rx_theta0 [2] = '{0.25, 0.73};

  int failures = 0;
  int seed = 7;
  int extra_ui = 0;
  int timeout_state = 0;
  int expect_state = 0;
  int expect_cause = 0;
  bit eye_closed [2] = '{0, 0};
  bit cal_fail = 0, no_rx_clock = 0;

  // Die signals, index 0 is die L and 1 is die R
  logic       clk [2], tx_clk [2], rx_clk [2], rst_n [2];
  logic [3:0] tx_data [2], rx_data [2], rx_own [2];
  logic       tie_h [2], tie_l [2], fast [2];
  logic [5:0] refh [2], refl [2];
  logic [3:0] delay [2];
  logic [5:0] trim_n0 [2], trim_n1 [2], trim_p0 [2], trim_p1 [2];
  logic       reg_we [2];
  logic [5:0] reg_addr [2];
  logic [7:0] reg_wdata [2], reg_rdata [2];
  logic [7:0] user_in [2], user_out [2];
  logic       user_ready [2], user_valid [2], done [2], error [2];
  logic [3:0] state [2];

  bit wire_bits [2][WireBits];

  for (genvar die = 0; die < 2; die++) begin : g_die
    slice_logic u_logic (
      .clk_i        (clk[die]),
      .rst_ni       (rst_n[die]),
      .tx_clk_i     (tx_clk[die]),
      .tx_data_o    (tx_data[die]),
      .rx_clk_i     (rx_clk[die]),
      .rx_data_i    (rx_data[die]),
      .rx_own_i     (rx_own[die]),
      .tie_h_o      (tie_h[die]),
      .tie_l_o      (tie_l[die]),
      .fast_o       (fast[die]),
      .refh_code_o  (refh[die]),
      .refl_code_o  (refl[die]),
      .delay_code_o (delay[die]),
      .trim_n0_o    (trim_n0[die]),
      .trim_n1_o    (trim_n1[die]),
      .trim_p0_o    (trim_p0[die]),
      .trim_p1_o    (trim_p1[die]),
      .reg_we_i     (reg_we[die]),
      .reg_addr_i   (reg_addr[die]),
      .reg_wdata_i  (reg_wdata[die]),
      .reg_rdata_o  (reg_rdata[die]),
      .user_word_i  (user_in[die]),
      .user_ready_o (user_ready[die]),
      .user_word_o  (user_out[die]),
      .user_valid_o (user_valid[die]),
      .done_o       (done[die]),
      .error_o      (error[die]),
      .state_o      (state[die])
    );
  end

  function automatic real die_phase(int die);
    return (die == 0) ? 0.0 : ClockPath;
  endfunction

  function automatic real uniform();
    return real'($random(seed) & 32'hFFFF) / 65536.0;
  endfunction

  function automatic real trim_shift(logic [5:0] trim);
    return trim[5] ? -real'(trim[4:0]) : real'(trim[4:0]);
  endfunction

  function automatic int window_distance(int code, int low, int high);
    if (code < low) return low - code;
    if (code > high) return code - high;
    return 0;
  endfunction

  function automatic real eye_position(int die, int code);
    real position;
    position = rx_theta0[die] + DelayStep * code - die_phase(1 - die) - TxLatency;
    return position - $floor(position);
  endfunction

  // One decision of die at time t, sample n. The receiver reads the far bit, at random while the
  // sample sits outside the eye or the reference of the own bit's class sits outside its window
  // (more often the farther out). While the node is tied, a slicer reads 1 when its offset plus
  // trim lies below zero.
  task automatic decide(input int die, input real t, input int n, output logic bit_out,
                        output logic own_out);
    int    own_index, far_index, distance;
    real   far_position, position, offset, error_rate;
    logic  own, far;
    logic [5:0] trim;
    bit    phase0;

    own_index    = int'($floor(t - die_phase(die) - TxLatency));
    far_position = t - die_phase(1 - die) - TxLatency;
    far_index    = int'($floor(far_position));
    position     = far_position - far_index;
    own = (own_index >= 0) ? wire_bits[die][own_index] : 1'b0;
    far = (far_index >= 0) ? wire_bits[1 - die][far_index] : 1'b0;
    phase0 = (n % 2) == 1;

    if (tie_h[die] || tie_l[die]) begin
      if (own) begin
        offset = phase0 ? offset_n0[die] : offset_n1[die];
        trim   = phase0 ? trim_n0[die] : trim_n1[die];
      end else begin
        offset = phase0 ? offset_p0[die] : offset_p1[die];
        trim   = phase0 ? trim_p0[die] : trim_p1[die];
      end
      bit_out = (offset + trim_shift(trim) + 0.8 * (uniform() - 0.5)) < 0.0;
    end else begin
      error_rate = 0.0;
      if (position < EyeLow || position > EyeHigh || eye_closed[die]) error_rate = 0.5;
      distance = own ? window_distance(int'(refh[die]), refh_low[die], refh_high[die])
                     : window_distance(int'(refl[die]), refl_low[die], refl_high[die]);
      if (0.06 * distance > error_rate) error_rate = (distance > 8) ? 0.5 : 0.06 * distance;
      bit_out = far ^ (uniform() < error_rate);
    end
    own_out = own;
  endtask

  // Options, of which every one from +timeout on must stop die R in error:
  //   +extra=N      N more UIs of transmit latency on die L, which moves die R's word boundary
  //   +rxlat=T      receive clock T ns after the samples (2 by default)
  //   +edge         die L's reference windows reach both code limits (all 64 reference points)
  //   +timeout=S    die R's time-out limit of state S set to 0
  //   +calfail      a slicer of die R beyond the trim range
  //   +norxclk      die R's receive clock stopped
  //   +coarselimit  no coarse error allowed on die R
  //   +nolock       die R's eye closed
  //   +refclosed    die R's RefL moved out of its window once the reference scan has locked
  //   +phaseclosed  die R's eye closed for the phase scan
  initial begin
    if ($test$plusargs("calfail")) cal_fail = 1;
    if ($test$plusargs("norxclk")) no_rx_clock = 1;
    void'($value$plusargs("extra=%d", extra_ui));
    void'($value$plusargs("timeout=%d", timeout_state));
    if (timeout_state != 0) begin
      expect_state = timeout_state;
      expect_cause = ErrTimeout;
    end
    if (cal_fail) begin
      offset_p1[1] = -40.0;
      expect_state = StOffsetCal;
      expect_cause = ErrTrimLimit;
    end
    if (no_rx_clock) begin
      expect_state = StClockDetect;
      expect_cause = ErrTimeout;
    end
    if ($test$plusargs("coarselimit")) begin
      expect_state = StCoarsePhase;
      expect_cause = ErrCoarseFraction;
    end
    if ($test$plusargs("nolock")) begin
      eye_closed[1] = 1;
      expect_state  = StCoarsePhase;
      expect_cause  = ErrNoLock;
    end
    if ($test$plusargs("refclosed")) begin
      expect_state = StRefScan;
      expect_cause = ErrRefRange;
    end
    if ($test$plusargs("phaseclosed")) begin
      expect_state = StPhaseScan;
      expect_cause = ErrPhaseRange;
    end
    if ($test$plusargs("edge")) begin
      refh_low[0]  = 31;
      refh_high[0] = 63;
      refl_low[0]  = 0;
      refl_high[0] = 28;
    end
  end

  for (genvar die = 0; die < 2; die++) begin : g_clock
    initial begin
      tx_clk[die] = 1'b0;
      clk[die]    = 1'b0;
      #(die_phase(die));
      forever begin
        tx_clk[die] = 1'b1;
        clk[die]    = ~clk[die];
        #2.0 tx_clk[die] = 1'b0;
        #2.0;
      end
    end

    // nibbles onto the wire, two UIs after the edge that registered them
    initial begin
      int edge_count;
      edge_count = 0;
      forever begin
        @(posedge tx_clk[die]);
        #0.5;
        for (int j = 0; j < 4; j++) begin
          if (4 * edge_count + j + 2 + extra_ui * (1 - die) < WireBits)
            wire_bits[die][4 * edge_count + j + 2 + extra_ui * (1 - die)] = tx_data[die][j];
        end
        edge_count++;
      end
    end

    // receive clock and demultiplexed samples
    initial begin
      int   m;
      real  theta, edge_time, rx_latency;
      logic decision, own;
      rx_latency = 2.0;
      void'($value$plusargs("rxlat=%f", rx_latency));
      rx_clk[die]  = 1'b0;
      rx_data[die] = 4'bx;
      rx_own[die]  = 4'bx;
      m = 2;
      if (!(die == 1 && $test$plusargs("norxclk"))) begin
        forever begin
          theta     = rx_theta0[die] + DelayStep * delay[die];
          edge_time = (m + 1) * 4.0 + theta + rx_latency;
          #(edge_time - 1.0 - $realtime);
          for (int j = 0; j < 4; j++) begin
            decide(die, 4.0 * m + j + theta, 4 * m + j, decision, own);
            rx_data[die][j] = decision;
            rx_own[die][j]  = own;
          end
          #1.0 rx_clk[die] = 1'b1;
          #1.5 rx_clk[die] = 1'b0;
          m++;
        end
      end
    end
  end

  // Register access, one die at a time
  task automatic reg_write(input int die, input logic [5:0] address, input logic [7:0] value);
    @(negedge clk[die]);
    reg_addr[die]  = address;
    reg_wdata[die] = value;
    reg_we[die]    = 1'b1;
    @(negedge clk[die]);
    reg_we[die] = 1'b0;
  endtask

  task automatic reg_read(input int die, input logic [5:0] address, output logic [7:0] value);
    @(negedge clk[die]);
    reg_addr[die] = address;
    @(negedge clk[die]);
    value = reg_rdata[die];
  endtask

  task automatic expect_equal(input string name, input int got, input int want);
    if (got != want) begin
      $display("FAIL %s: %0d, expected %0d", name, got, want);
      failures++;
    end
  endtask

  task automatic expect_near(input string name, input int got, input int want, input int slack);
    if (got > want + slack || got < want - slack) begin
      $display("FAIL %s: %0d, expected %0d within %0d", name, got, want, slack);
      failures++;
    end
  endtask

  // Training record: the cycle at which each die entered each state
  int cycles [2];
  int entered [2][16];
  int released_at [2];
  int error_at [2];
  logic [3:0] last_state [2];

  for (genvar die = 0; die < 2; die++) begin : g_record
    initial begin
      cycles[die] = 0;
      error_at[die] = -1;
      for (int s = 0; s < 16; s++) entered[die][s] = -1;
      last_state[die] = 4'd0;
      forever begin
        @(posedge clk[die]);
        #0.1;
        if (rst_n[die]) begin
          cycles[die]++;
          if (error[die] && error_at[die] < 0) error_at[die] = cycles[die];
          if (state[die] != last_state[die]) begin
            entered[die][state[die]] = cycles[die];
            last_state[die] = state[die];
          end
        end
      end
    end
  end

  // FIFO fill in user data, from the binary pointers of both clock domains
  int fill_low [2], fill_high [2];

  for (genvar die = 0; die < 2; die++) begin : g_fill
    initial begin
      int fill;
      fill_low[die]  = 99;
      fill_high[die] = -1;
      forever begin
        @(posedge clk[die]);
        #0.1;
        if (state[die] == StUserData) begin
          fill = (int'(g_die[die].u_logic.u_rx_fifo.write_q) -
                  int'(g_die[die].u_logic.u_rx_fifo.read_q) + 16) % 16;
          if (fill < fill_low[die]) fill_low[die] = fill;
          if (fill > fill_high[die]) fill_high[die] = fill;
        end
      end
    end
  end

  // User words: a count, then constant zeros
  int sent_count [2], received_count [2];
  logic [7:0] sent [2][UserWords];

  for (genvar die = 0; die < 2; die++) begin : g_user
    initial begin
      sent_count[die] = 0;
      user_in[die] = 8'd0;
      forever begin
        @(posedge clk[die]);
        if (user_ready[die] && sent_count[die] < UserWords) begin
          sent[die][sent_count[die]] = user_in[die];
          sent_count[die]++;
        end
        #1.0;
        user_in[die] = (sent_count[die] < UserWords / 2) ? 8'(sent_count[die] * 7 + die) : 8'h00;
      end
    end

    initial begin
      received_count[die] = 0;
      forever begin
        @(posedge clk[die]);
        #0.1;
        if (user_valid[die] && received_count[die] < UserWords) begin
          if (received_count[die] >= sent_count[1 - die]) begin
            $display("FAIL die %0d received a word that was never sent", die);
            failures++;
          end else if (user_out[die] !== sent[1 - die][received_count[die]]) begin
            if (failures < 10)
              $display("FAIL die %0d word %0d: %02h, sent %02h", die, received_count[die],
                       user_out[die], sent[1 - die][received_count[die]]);
            failures++;
          end
          received_count[die]++;
        end
      end
    end
  end

  // expected phase: the middle of the longest run of open codes, no wrap
  function automatic int expected_delay(int die);
    int best_start, best_length, start, length;
    real position;
    best_start = 0; best_length = 0; start = 0; length = 0;
    for (int code = 0; code < 16; code++) begin
      position = eye_position(die, code);
      if (position >= EyeLow && position <= EyeHigh) begin
        if (length == 0) start = code;
        length++;
        if (length > best_length) begin
          best_length = length;
          best_start = start;
        end
      end else begin
        length = 0;
      end
    end
    return best_start + (best_length - 1) / 2;
  endfunction

  logic [7:0] value;
  int transitions;

  // the last point either locked and holds 127 bits of each class, or reads as never locked
  task automatic check_last_point(input int die);
    logic [7:0] errors_h, errors_l, bits_h, bits_l;
    reg_read(die, RegErrorsH, errors_h);
    reg_read(die, RegErrorsL, errors_l);
    reg_read(die, RegBitsH, bits_h);
    reg_read(die, RegBitsL, bits_l);
    $display("  last point: errors %0d and %0d, bits %0d and %0d", errors_h, errors_l, bits_h,
             bits_l);
    if (errors_h == 8'hFF) begin
      if (errors_l != 8'hFF || bits_h != 0 || bits_l != 0) begin
        $display("FAIL unlocked point with counts");
        failures++;
      end
    end else if (bits_h < 127 || bits_l < 127) begin
      $display("FAIL fewer than 127 bits in a class");
      failures++;
    end
  endtask

  initial begin
    for (int die = 0; die < 2; die++) begin
      rst_n[die]     = 1'b0;
      reg_we[die]    = 1'b0;
      reg_addr[die]  = '0;
      reg_wdata[die] = '0;
    end

    // resets released just after a clk_i edge, die R one skew later
    #40.2 rst_n[0] = 1'b1;
    released_at[0] = 40;
    #(SkewNs + ClockPath) rst_n[1] = 1'b1;
    released_at[1] = 40 + int'(SkewNs);

    // presets during clock detect: own PRBS seeds
    fork
      reg_write(0, RegPrbsSeed, 8'h11);
      begin
        reg_write(1, RegPrbsSeed, 8'h5C);
        if (timeout_state != 0) reg_write(1, RegTimeoutBase + 6'(timeout_state - 1), 8'd0);
      end
    join

    if ($test$plusargs("coarselimit")) reg_write(1, RegCoarseLimit, 8'd0);
    if ($test$plusargs("refclosed")) begin
      wait (state[1] == StRefScan);
      repeat (30) @(posedge clk[1]);
      reg_write(1, RegReflOverride, 8'd0);
      reg_write(1, RegOverrideEnable, 8'h02);
    end
    if ($test$plusargs("phaseclosed")) begin
      wait (state[1] == StPhaseScan);
      eye_closed[1] = 1;
    end

    if (expect_state != 0) begin
      fork
        wait (error[1]);
        #80000;
      join_any
      disable fork;
      reg_read(1, RegError, value);
      $display("die R stopped in state %0d at cycle %0d, error register %02h", state[1],
               error_at[1], value);
      expect_equal("error", error[1], 1);
      expect_equal("stop state", state[1], expect_state);
      expect_equal("cause", value[2:0], expect_cause);
      if (no_rx_clock) expect_equal("time-out cycle", error_at[1], 4 * 64 + 1);
      if (cal_fail) expect_equal("flagged slicers", value[7:4], 4'b1000);
    end else begin
      fork
        wait (state[0] == StUserData && state[1] == StUserData);
        begin
          #80000;
          $display("FAIL training did not reach user data: states %0d %0d, errors %0d %0d",
                   state[0], state[1], error[0], error[1]);
          failures++;
        end
      join_any
      disable fork;
      wait (received_count[0] == UserWords && received_count[1] == UserWords || failures > 0);
      #100;

      for (int die = 0; die < 2; die++) begin
        $display("die %0d: train %0d cycles to done, user data at cycle %0d", die,
                 entered[die][StWordAlign], entered[die][StUserData]);
        for (int s = 1; s < 11; s++) begin
          $display("  state %0d entered at cycle %0d, lasted %0d", s, entered[die][s],
                   entered[die][s + 1] - entered[die][s]);
        end
        reg_read(die, RegTrimN0, value); expect_near("trim n0", trim_shift(value[5:0]), -int'($floor(offset_n0[die])), 1);
        reg_read(die, RegTrimN1, value); expect_near("trim n1", trim_shift(value[5:0]), -int'($ceil(offset_n1[die])), 1);
        reg_read(die, RegTrimP0, value); expect_near("trim p0", trim_shift(value[5:0]), -int'($floor(offset_p0[die])), 1);
        reg_read(die, RegTrimP1, value); expect_near("trim p1", trim_shift(value[5:0]), -int'($ceil(offset_p1[die])), 1);
        expect_equal("refh", refh[die], (refh_low[die] + refh_high[die]) / 2);
        expect_equal("refl", refl[die], (refl_low[die] + refl_high[die]) / 2);
        expect_equal("delay", delay[die], expected_delay(die));
        check_last_point(die);
        reg_read(die, RegLink, value);
        $display("  link register %02h (slip %0d), FIFO fill %0d to %0d words", value, value[5:3],
                 fill_low[die], fill_high[die]);
        expect_equal("FIFO underflow and overflow", value[1:0], 0);
        if (fill_low[die] < 2 || fill_high[die] > 6) begin
          $display("FAIL FIFO fill away from half full");
          failures++;
        end
        expect_equal("words received", received_count[die], UserWords);
        expect_equal("error", error[die], 0);
      end

      // register read-back
      reg_read(0, RegPrbsSeed, value);
      expect_equal("PRBS seed", value, 8'h11);
      reg_read(0, RegSettle, value);
      expect_equal("settle", value, 11);
      reg_read(0, RegTimeoutBase + 6'd6, value);
      expect_equal("reference scan time-out", value, 64);
      reg_read(0, 6'h3F, value);
      expect_equal("unused address", value, 0);
      reg_read(0, RegStatus, value);
      expect_equal("status", value, {1'b1, 1'b1, 1'b1, 1'b0, 4'(StUserData)});

      // an override replaces the code in force
      reg_write(0, RegRefhOverride, 8'd5);
      reg_write(0, RegOverrideEnable, 8'h01);
      @(negedge clk[0]);
      expect_equal("refh override", refh[0], 5);
      reg_write(0, RegOverrideEnable, 8'h00);
      @(negedge clk[0]);
      expect_equal("refh after the override", refh[0], (refh_low[0] + refh_high[0]) / 2);

      // constant user words must still toggle the line
      transitions = 0;
      for (int u = 0; u < 2000; u++) begin
        transitions += wire_bits[0][int'($realtime) - 2100 + u] != wire_bits[0][int'($realtime) - 2101 + u];
      end
      $display("line transitions in 2000 UIs of constant user words: %0d", transitions);
      if (transitions < 600) begin $display("FAIL scrambler"); failures++; end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
