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
  localparam int  PoisonCode = 31;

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
  logic master   [2] = '{1'b1, 1'b0};

  int failures = 0;
  int seed = 7;
  int extra_ui = 0;
  int pipe_die = -1;
  int rx_clock_divide = 1;
  int timeout_state = 0;
  int expect_state = 0;
  int expect_cause = 0;
  bit eye_closed [2] = '{0, 0};
  bit stuck [2] = '{0, 0};
  bit cal_fail = 0, no_rx_clock = 0, latency_mode = 0, both_fail = 0;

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
      .master_i     (master[die]),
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

  function automatic bit eye_open(int die, int code);
    real position;
    position = eye_position(die, code);
    return position >= EyeLow && position <= EyeHigh;
  endfunction

  // One decision of die at time t, sample n. The receiver reads the far bit, at random while the
  // sample sits outside the eye or the reference of the own bit's class sits outside its window
  // (more often the farther out). While the node is tied, a slicer reads 1 when its offset plus
  // trim lies below zero. In the latency runs every bit sampled at RefH code PoisonCode is
  // inverted.
  real poisoned_from [2] = '{1.0e9, 1.0e9};

  for (genvar die = 0; die < 2; die++) begin : g_poison
    always @(refh[die]) begin
      if (int'(refh[die]) == PoisonCode) poisoned_from[die] = $realtime;
    end
  end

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
      if (stuck[die]) bit_out = 1'b0;
      if (latency_mode && int'(refh[die]) == PoisonCode && t >= poisoned_from[die])
        bit_out = ~bit_out;
    end
    own_out = own;
  endtask

  // Options. Each of these stops die R in error while die L must train and reach user data:
  //   +timeout=S    die R's time-out limit of state S set to 0
  //   +norxclk      die R's receive clock stopped
  //   +rxclk=4      die R's receive clock at a quarter of its rate (clock detect times out)
  //   +rxclk=2      die R's receive clock at half its rate (passes clock detect, stops later)
  //   +coarselimit  no coarse error allowed on die R
  //   +eyeclosed    die R's eye closed
  //   +stuck        die R's received data held at 0 (no coarse point has a fair share of ones)
  //   +stuckref     the same from die R's reference scan on (the entry refuses all-zero seeds)
  //   +refclosed    die R's RefL moved out of its window once the reference scan has locked
  //   +phaseclosed  die R's eye closed for the phase scan
  // Both dies stop in error with +samemaster (both strapped as die L). Every other option must
  // train both dies:
  //   +extra=N      N more UIs of transmit latency on die L, which moves die R's word boundary
  //   +rxlat=T      receive clock T ns after the samples (2 by default)
  //   +edge         die L's references pass at every code (64 reference points)
  //   +wide         die L's RefH window 26 to 61 (40 reference points)
  //   +refbelow     die L's RefH window below its default (the scan walks all of the upper side)
  //   +calfail      a slicer of die R beyond the trim range, which is flagged
  //   +latency      both windows wide, and the bits of RefH code PoisonCode inverted, to measure
  //                 the latency from a code change to the checker
  //   +pipe=D       one word cycle more receive pipeline on die D
  initial begin
    if ($test$plusargs("calfail")) cal_fail = 1;
    if ($test$plusargs("norxclk")) no_rx_clock = 1;
    if ($test$plusargs("latency")) latency_mode = 1;
    void'($value$plusargs("extra=%d", extra_ui));
    void'($value$plusargs("pipe=%d", pipe_die));
    void'($value$plusargs("timeout=%d", timeout_state));
    if (timeout_state != 0) begin
      expect_state = timeout_state;
      expect_cause = ErrTimeout;
    end
    if (cal_fail) begin
      offset_p1[1] = -40.0;
    end
    void'($value$plusargs("rxclk=%d", rx_clock_divide));
    if (no_rx_clock || rx_clock_divide >= 4) begin
      expect_state = StClockDetect;
      expect_cause = ErrTimeout;
    end
    if (rx_clock_divide == 2) begin
      expect_state = StCoarsePhase;
      expect_cause = ErrCoarseFraction;
    end
    if ($test$plusargs("coarselimit")) begin
      expect_state = StCoarsePhase;
      expect_cause = ErrCoarseFraction;
    end
    if ($test$plusargs("eyeclosed")) begin
      eye_closed[1] = 1;
      expect_state  = StCoarsePhase;
      expect_cause  = ErrCoarseFraction;
    end
    if ($test$plusargs("stuck") && !$test$plusargs("stuckref")) begin
      stuck[1]     = 1;
      expect_state = StCoarsePhase;
      expect_cause = ErrCoarseFraction;
    end
    if ($test$plusargs("stuckref")) begin
      expect_state = StRefScan;
      expect_cause = ErrNoLock;
    end
    if ($test$plusargs("refclosed")) begin
      expect_state = StRefScan;
      expect_cause = ErrRefRange;
    end
    if ($test$plusargs("phaseclosed")) begin
      expect_state = StPhaseScan;
      expect_cause = ErrPhaseRange;
    end
    if ($test$plusargs("samemaster")) begin
      master[1]    = 1'b1;
      both_fail    = 1;
      expect_state = StCoarsePhase;
      expect_cause = ErrCoarseFraction;
    end
    if ($test$plusargs("edge")) begin
      refh_low[0]  = 0;
      refh_high[0] = 63;
      refl_low[0]  = 0;
      refl_high[0] = 63;
    end
    if ($test$plusargs("wide")) begin
      refh_low[0]  = 26;
      refh_high[0] = 61;
    end
    if ($test$plusargs("refbelow")) begin
      refh_low[0]  = 14;
      refh_high[0] = 26;
    end
    if (latency_mode) begin
      for (int die = 0; die < 2; die++) begin
        refh_low[die]  = 20;
        refh_high[die] = 45;
        refl_low[die]  = 15;
        refl_high[die] = 40;
      end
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

    // Receive clock and demultiplexed samples, with two rx_clk_i cycles more on die pipe_die.
    // Die R's clock divided by rx_divide carries random bits.
    initial begin
      int   m, rx_divide;
      real  theta, edge_time, rx_latency;
      logic decision, own;
      logic [3:0] data_now, own_now;
      logic [3:0] data_late [2], own_late [2];
      rx_latency = 2.0;
      rx_divide  = 1;
      void'($value$plusargs("rxlat=%f", rx_latency));
      if (die == 1) void'($value$plusargs("rxclk=%d", rx_divide));
      rx_clk[die]  = 1'b0;
      rx_data[die] = 4'bx;
      rx_own[die]  = 4'bx;
      data_late    = '{4'b0, 4'b0};
      own_late     = '{4'b0, 4'b0};
      m = 2;
      if (rx_divide > 1) begin
        forever begin
          #(2.0 * rx_divide);
          rx_data[die] = 4'($random(seed));
          rx_own[die]  = 4'($random(seed));
          rx_clk[die]  = 1'b1;
          #(2.0 * rx_divide) rx_clk[die] = 1'b0;
        end
      end else if (!(die == 1 && $test$plusargs("norxclk"))) begin
        forever begin
          theta     = rx_theta0[die] + DelayStep * delay[die];
          edge_time = (m + 1) * 4.0 + theta + rx_latency;
          #(edge_time - 1.0 - $realtime);
          for (int j = 0; j < 4; j++) begin
            decide(die, 4.0 * m + j + theta, 4 * m + j, decision, own);
            data_now[j] = decision;
            own_now[j]  = own;
          end
          if (pipe_die == die) begin
            rx_data[die] = data_late[1];
            rx_own[die]  = own_late[1];
            data_late[1] = data_late[0];
            own_late[1]  = own_late[0];
            data_late[0] = data_now;
            own_late[0]  = own_now;
          end else begin
            rx_data[die] = data_now;
            rx_own[die]  = own_now;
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

  task automatic expect_at_most(input string name, input int got, input int limit);
    if (got > limit) begin
      $display("FAIL %s: %0d, more than %0d", name, got, limit);
      failures++;
    end
  endtask

  // Marker and start words: the rules of word alignment, checked against the RTL's generators
  function automatic logic [7:0] rotate(logic [7:0] word, int shift);
    return 8'((word >> shift) | (word << (8 - shift)));
  endfunction

  function automatic bit prbs_window(logic [7:0] word, logic alternate);
    logic [6:0]   lfsr;
    logic [135:0] bits;
    lfsr = 7'h7F;
    for (int w = 0; w < 17; w++) begin
      bits[8 * w +: 8] = prbs7_word(lfsr, alternate);
      lfsr = prbs7_after(bits[8 * w +: 8]);
    end
    for (int k = 0; k < 127; k++) begin
      if (bits[k +: 8] == word) return 1;
    end
    return 0;
  endfunction

  function automatic string word_fault(logic [7:0] marker, logic [7:0] start);
    logic [23:0] stream;
    if ($countones(marker) != 4 || $countones(start) != 4) return "not balanced";
    for (int shift = 1; shift < 8; shift++) begin
      if (rotate(marker, shift) == marker || rotate(start, shift) == start)
        return "rotations not distinct";
      if (rotate(marker, shift) == start) return "start word is a rotation of the marker";
    end
    if (marker == start) return "start word is the marker";
    for (int alternate = 0; alternate < 2; alternate++) begin
      if (prbs_window(marker, alternate[0])) return "marker is a PRBS7 window";
      if (prbs_window(start, alternate[0])) return "start word is a PRBS7 window";
    end
    stream = {start, marker, marker};
    for (int k = 9; k < 16; k++) begin
      if (stream[k +: 8] == marker) return "marker across the marker-to-start boundary";
    end
    return "";
  endfunction

  task automatic check_words();
    string fault;
    fault = word_fault(MarkerWord, StartWord);
    if (fault == "") begin
      $display("marker %02h, start word %02h: every rule holds", MarkerWord, StartWord);
    end else begin
      $display("FAIL marker %02h, start word %02h: %s", MarkerWord, StartWord, fault);
      failures++;
    end

    // words that the rules must refuse
    if (word_fault(prbs7_word(7'h45, 1'b0), StartWord) == "" ||
        word_fault(MarkerWord, prbs7_word(7'h45, 1'b1)) == "" ||
        word_fault(8'h1D, StartWord) == "" ||
        word_fault(8'h33, StartWord) == "" ||
        word_fault(MarkerWord ^ 8'h01, StartWord) == "" ||
        word_fault(MarkerWord, rotate(MarkerWord, 3)) == "") begin
      $display("FAIL the word rules passed a word they must refuse");
      failures++;
    end
    $display("0x1D as a marker: %s", word_fault(8'h1D, StartWord));
  endtask

  // Training record: the cycle at which each die entered each state
  int cycles [2];
  int entered [2][16];
  int error_at [2];
  real done_time [2], marker_time [2];
  logic [3:0] last_state [2];

  for (genvar die = 0; die < 2; die++) begin : g_record
    initial begin
      cycles[die] = 0;
      error_at[die] = -1;
      done_time[die] = -1.0;
      marker_time[die] = -1.0;
      for (int s = 0; s < 16; s++) entered[die][s] = -1;
      last_state[die] = 4'd0;
      forever begin
        @(posedge clk[die]);
        #0.1;
        if (rst_n[die]) begin
          cycles[die]++;
          if (error[die] && error_at[die] < 0) error_at[die] = cycles[die];
          if (done[die] && done_time[die] < 0.0) done_time[die] = $realtime;
          if (state[die] != last_state[die]) begin
            entered[die][state[die]] = cycles[die];
            last_state[die] = state[die];
          end
        end
      end
    end

    // The first markers as they leave the transmit word register. No PRBS7 word can equal the
    // marker, but a scrambled user word can.
    initial begin
      int run;
      run = 0;
      forever begin
        @(posedge clk[die]);
        #0.1;
        if (g_die[die].u_logic.u_tx_word.word_o == MarkerWord) begin
          if (run == 0) marker_time[die] = $realtime;
          run++;
        end else if (run > 0) begin
          if (g_die[die].u_logic.u_tx_word.word_o != StartWord) begin
            $display("FAIL die %0d: %0d markers not followed by the start word", die, run);
            failures++;
          end
          expect_equal("markers sent", run, MarkerWords);
          break;
        end
      end
    end
  end

  // Latency from the scan's move to RefH code PoisonCode to the first wrong bit at the checker's
  // count output, in word cycles
  int latency [2];

  for (genvar die = 0; die < 2; die++) begin : g_latency
    initial begin
      int cycle, changed;
      cycle = 0;
      changed = -1;
      latency[die] = -1;
      forever begin
        @(posedge clk[die]);
        #0.1;
        cycle++;
        if (changed < 0 && state[die] == StRefScan &&
            int'(g_die[die].u_logic.u_margin_scan.refh_code_o) == PoisonCode) begin
          changed = cycle;
        end else if (changed >= 0 && latency[die] < 0 &&
                     g_die[die].u_logic.u_checker.count_valid_o &&
                     (g_die[die].u_logic.u_checker.errors_h_o != 0 ||
                      g_die[die].u_logic.u_checker.errors_l_o != 0)) begin
          latency[die] = cycle - changed;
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

  // User words: a count, then constant zeros. A die in error sends scrambled idle words, which
  // arrive as 0x00.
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
          if (error[1 - die]) begin
            if (user_out[die] !== 8'h00) begin
              if (failures < 10)
                $display("FAIL die %0d idle word %0d: %02h", die, received_count[die],
                         user_out[die]);
              failures++;
            end
          end else if (received_count[die] >= sent_count[1 - die]) begin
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
    best_start = 0; best_length = 0; start = 0; length = 0;
    for (int code = 0; code < 16; code++) begin
      if (eye_open(die, code)) begin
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

  // Points one reference takes: up from the default, then down from the code below it, a side
  // ending at the code limit or after two failing codes in a row once the reference has passed
  function automatic int reference_points(int start, int low, int high);
    int points, fails, code, step;
    bit seen, ended;
    points = 0;
    seen = 0;
    for (int side = 0; side < 2; side++) begin
      step  = side ? -1 : 1;
      code  = side ? start - 1 : start;
      fails = 0;
      ended = (code < 0);
      while (!ended) begin
        points++;
        if (code >= low && code <= high) begin
          seen  = 1;
          fails = 0;
        end else if (seen) begin
          fails++;
        end
        ended = fails == 2 || code == (side ? 0 : 63);
        code += step;
      end
    end
    return points;
  endfunction

  function automatic int expected_points(int die);
    int points_h, points_l;
    points_h = reference_points(RefDefaultReset, refh_low[die], refh_high[die]);
    points_l = reference_points(RefDefaultReset, refl_low[die], refl_high[die]);
    return (points_h > points_l) ? points_h : points_l;
  endfunction

  logic [7:0] value;
  int transitions;

  // the last point, a phase point, either locked and holds its bits of each class, or reads as
  // never locked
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
    end else if (bits_h < PhaseClassBits || bits_l < PhaseClassBits) begin
      $display("FAIL fewer than %0d bits in a class", PhaseClassBits);
      failures++;
    end
  endtask

  // Steps of a trained die against their longest legal stay, which the time-outs are built on
  task automatic check_steps(input int die);
    int length [16];
    int legal [16];
    for (int s = 0; s < 16; s++) legal[s] = 0;
    legal[StClockDetect] = ClockDetectCycles;
    legal[StOffsetCal]   = CalCycles;
    legal[StRestore]     = RestoreCycles;
    legal[StRelease]     = ReleaseCycles;
    legal[StPrbsStart]   = PrbsStartCycles;
    legal[StCoarsePhase] = CoarseMax;
    legal[StRefScan]     = RefMax;
    legal[StPhaseScan]   = PhaseMax;
    legal[StCentring]    = CentringMax;
    legal[StWordAlign]   = WordAlignMax;
    $display("die %0d: done at cycle %0d (%.2f us), user data at cycle %0d", die,
             entered[die][StWordAlign] - 1, 0.008 * (entered[die][StWordAlign] - 1),
             entered[die][StUserData]);
    for (int s = 1; s < 11; s++) begin
      length[s] = entered[die][s + 1] - entered[die][s];
      $display("  state %0d entered at cycle %0d, lasted %0d of at most %0d", s, entered[die][s],
               length[s], legal[s]);
      expect_at_most($sformatf("die %0d state %0d cycles", die, s), length[s], legal[s]);
    end
  endtask

  task automatic check_trained(input int die);
    check_steps(die);
    reg_read(die, RegTrimN0, value); expect_near("trim n0", trim_shift(value[5:0]), -int'($floor(offset_n0[die])), 1);
    reg_read(die, RegTrimN1, value); expect_near("trim n1", trim_shift(value[5:0]), -int'($ceil(offset_n1[die])), 1);
    reg_read(die, RegTrimP0, value); expect_near("trim p0", trim_shift(value[5:0]), -int'($floor(offset_p0[die])), 1);
    if (!(cal_fail && die == 1)) begin
      reg_read(die, RegTrimP1, value);
      expect_near("trim p1", trim_shift(value[5:0]), -int'($ceil(offset_p1[die])), 1);
    end
    reg_read(die, RegCoarseCode, value);
    $display("  coarse code %0d, final delay code %0d", value, delay[die]);
    if (!eye_open(die, int'(value))) begin
      $display("FAIL coarse code %0d outside the eye", value);
      failures++;
    end
    expect_equal("delay", delay[die], expected_delay(die));
    expect_equal("refh", refh[die], (refh_low[die] + refh_high[die]) / 2);
    expect_equal("refl", refl[die], (refl_low[die] + refl_high[die]) / 2);
    reg_read(die, RegRefhLow, value);  expect_equal("RefH low", value, refh_low[die]);
    reg_read(die, RegRefhHigh, value); expect_equal("RefH high", value, refh_high[die]);
    reg_read(die, RegReflLow, value);  expect_equal("RefL low", value, refl_low[die]);
    reg_read(die, RegReflHigh, value); expect_equal("RefL high", value, refl_high[die]);
    reg_read(die, RegRefPoints, value);
    $display("  %0d reference points", value);
    expect_equal("reference points", value, expected_points(die));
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
    expect_equal("state", state[die], StUserData);

    // PRBS7 must outlast the far die's scans
    if (!error[1 - die]) begin
      $display("  PRBS7 hold ends %.2f us after the far die's done",
               (marker_time[die] - done_time[1 - die]) / 1000.0);
      if (done_time[1 - die] < 0.0 || marker_time[die] < done_time[1 - die]) begin
        $display("FAIL markers before the far die was done");
        failures++;
      end
    end
  endtask

  task automatic check_stopped(input int die);
    reg_read(die, RegError, value);
    $display("die %0d stopped in state %0d at cycle %0d, error register %02h", die, state[die],
             error_at[die], value);
    expect_equal("error", error[die], 1);
    expect_equal("stop state", state[die], expect_state);
    expect_equal("cause", value[2:0], expect_cause);
    if (expect_state == StClockDetect && timeout_state == 0)
      expect_equal("time-out cycle", error_at[die], 64 * TimeoutReset[7:0] + 1);
  endtask

  initial begin
    for (int die = 0; die < 2; die++) begin
      rst_n[die]     = 1'b0;
      reg_we[die]    = 1'b0;
      reg_addr[die]  = '0;
      reg_wdata[die] = '0;
    end
    check_words();

    // resets released just after a clk_i edge, die R one skew later
    #40.2 rst_n[0] = 1'b1;
    #(SkewNs + ClockPath) rst_n[1] = 1'b1;

    // presets during clock detect: own PRBS seeds
    fork
      reg_write(0, RegPrbsSeed, 8'h11);
      begin
        reg_write(1, RegPrbsSeed, 8'h5C);
        if (timeout_state != 0) reg_write(1, RegTimeoutBase + 6'(timeout_state - 1), 8'd0);
      end
    join

    if ($test$plusargs("coarselimit")) reg_write(1, RegCoarseLimit, 8'd0);
    if ($test$plusargs("stuckref")) begin
      wait (state[1] == StRefScan);
      stuck[1] = 1;
    end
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

    if (both_fail) begin
      fork
        wait (error[0] && error[1]);
        #80000;
      join_any
      disable fork;
      check_stopped(0);
      check_stopped(1);
    end else begin
      fork
        wait (state[0] == StUserData && (state[1] == StUserData || expect_state != 0));
        begin
          #80000;
          $display("FAIL training did not reach user data: states %0d %0d, errors %0d %0d",
                   state[0], state[1], error[0], error[1]);
          failures++;
        end
      join_any
      disable fork;
      wait (received_count[0] == UserWords &&
            (received_count[1] == UserWords || expect_state != 0) || failures > 0);
      #100;

      if (expect_state != 0) begin
        check_stopped(1);
        check_trained(0);
      end else begin
        for (int die = 0; die < 2; die++) check_trained(die);
      end
      if (rx_clock_divide == 1) begin
        reg_read(1, RegError, value);
        expect_equal("flagged slicers", value[7:4], cal_fail ? 4'b1000 : 4'b0000);
      end

      // register read-back
      reg_read(0, RegPrbsSeed, value);
      expect_equal("PRBS seed", value, 8'h11);
      reg_read(0, RegSettle, value);
      expect_equal("settle", value, 11);
      reg_read(0, RegDrain, value);
      expect_equal("drain", value, DrainReset);
      reg_read(0, RegTimeoutBase + 6'd6, value);
      expect_equal("reference scan time-out", value, TimeoutReset[55:48]);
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

      if (latency_mode) begin
        $display("latency_l = %0d", latency[0]);
        $display("latency_r = %0d", latency[1]);
        $display("latency = %0d", (latency[0] > latency[1]) ? latency[0] : latency[1]);
        if (latency[0] < 0 || latency[1] < 0) begin
          $display("FAIL the latency was not measured on both dies");
          failures++;
        end
        if (pipe_die < 0) begin
          expect_at_most("latency plus one", latency[0] + 1, DrainReset);
          expect_at_most("latency plus one", latency[1] + 1, DrainReset);
        end
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
