// Shared types, constants and register map of the slice logic

package slice_pkg;

  // Sequencer states, numbered as the training steps
  typedef enum logic [3:0] {
    StClockDetect = 4'd1,
    StOffsetCal   = 4'd2,
    StRestore     = 4'd3,
    StRelease     = 4'd4,
    StPrbsStart   = 4'd5,
    StCoarsePhase = 4'd6,
    StRefScan     = 4'd7,
    StPhaseScan   = 4'd8,
    StCentring    = 4'd9,
    StWordAlign   = 4'd10,
    StUserData    = 4'd11
  } seq_state_e;

  // Cause 2 (a trim at magnitude 31) is a status flag now and never stops training
  typedef enum logic [2:0] {
    ErrNone           = 3'd0,
    ErrTimeout        = 3'd1,
    ErrCoarseFraction = 3'd3,
    ErrNoLock         = 3'd4,
    ErrRefRange       = 3'd5,
    ErrPhaseRange     = 3'd6
  } error_cause_e;

  typedef enum logic [1:0] {
    ScanCoarse = 2'd0,
    ScanRef    = 2'd1,
    ScanPhase  = 2'd2,
    ScanCentre = 2'd3
  } scan_stage_e;

  // Checker modes: self-synchronising comparison with no lock, the reference scan's entry lock,
  // and the strict lock of the phase scan
  typedef enum logic [1:0] {
    CheckSelfSync = 2'd0,
    CheckEntry    = 2'd1,
    CheckStrict   = 2'd2
  } check_mode_e;

  typedef enum logic [2:0] {
    TxZero   = 3'd0,
    TxOnes   = 3'd1,
    TxPrbs   = 3'd2,
    TxMarker = 3'd3,
    TxStart  = 3'd4,
    TxUser   = 3'd5,
    TxIdle   = 3'd6
  } tx_mode_e;

  // Reset values of the presets
  localparam logic [5:0] RestoreCodeReset  = 6'd50;
  localparam logic [5:0] RefDefaultReset   = 6'd28;
  localparam logic [3:0] DelayDefaultReset = 4'd8;
  localparam logic [6:0] PrbsSeedReset     = 7'h7F;
  localparam logic [7:0] SettleReset       = 8'd11;
  localparam logic [7:0] CoarseLimitReset  = 8'd40;
  localparam logic [7:0] CoarseSpreadReset = 8'd6;
  localparam logic [7:0] PassLimitReset    = 8'd0;

  // The loopback testbench measures at most 9 cycles from a code change in the scan to the first
  // bit sampled with the new code at the checker's count output, so the drain is 10.
  localparam logic [7:0] DrainReset = 8'd10;

  // Sequencer step lengths in word cycles
  localparam int unsigned ClockDetectCycles   = 100;
  localparam int unsigned ClockDetectAdvances = 32;
  localparam int unsigned RestoreCycles       = 150;
  localparam int unsigned ReleaseCycles       = 150;
  localparam int unsigned PrbsStartCycles     = 250;
  localparam int unsigned MarkerWords         = 160;
  localparam int unsigned SkewCycles          = 125;

  // Offset calibration: a step waits the drain and the trim's settling, then takes 32 decisions
  // of each slicer in 8 words
  localparam int unsigned CalSteps      = 12;
  localparam int unsigned CalTrimSettle = 6;
  localparam int unsigned CalWords      = 8;
  localparam int unsigned CalCycles     = CalSteps * (int'(DrainReset) + CalTrimSettle + CalWords) +
                                          2;

  // Receive FIFO: reading starts once the synchronised write pointer is this many words ahead.
  // The first word after a clear reaches the checker at most FifoRefillCycles after it.
  localparam int unsigned FifoStart        = 3;
  localparam int unsigned FifoClearCycles  = 4;
  localparam int unsigned FifoRefillCycles = 10;

  // Scan points. PRBS7 fills both own-bit classes to 127 bits within 32 or 33 words.
  localparam int unsigned CoarseWords     = 16;
  localparam int unsigned ClassBits       = 127;
  localparam int unsigned CountWordsMax   = 33;
  localparam int unsigned RefPointsMax    = 64;
  localparam int unsigned EntryCycles     = 100;
  localparam int unsigned EntryWords      = 8;
  localparam int unsigned EntryErrors     = 24;
  localparam int unsigned VerifyWords     = 2;
  localparam int unsigned VerifyErrors    = 2;
  localparam int unsigned PhaseLockCycles = 24;
  localparam int unsigned SearchCycles    = 19;

  // A phase point counts each class to 64 bits, once with the reference codes raised by the
  // margin and once lowered, and PRBS7 fills both classes to 64 bits within 17 words.
  localparam int unsigned PhaseClassBits = 64;
  localparam int unsigned PhaseWordsMax  = 17;

  // Between two delay codes on one far bit's eye the received stream moves only by whole delayed
  // edges of two bits, receive nibbles and words, so by an even number of bits; the far
  // transition alone moves it by one. The coarse phase and the phase scan take a shift of up to
  // 24 bits either way, three words, as the FIFO's start and the nibble pairing move it by at
  // most a word and a nibble from one code to the next.
  localparam int unsigned AlignShiftMax = 24;

  // Longest legal stay in each scan state at the reset values of SETTLE and DRAIN
  localparam int unsigned PointWaitCycles = int'(SettleReset) + int'(DrainReset);
  localparam int unsigned CoarseMax       = CoarseWords * (FifoClearCycles + FifoRefillCycles +
                                            1 + CoarseWords) + 2 * SearchCycles;
  localparam int unsigned EntryMax        = FifoClearCycles + FifoRefillCycles + EntryCycles;
  localparam int unsigned RefMax          = 3 * EntryMax + (RefPointsMax + 2) *
                                            (PointWaitCycles + CountWordsMax) + 2;
  localparam int unsigned PhaseMax        = 2 * (PointWaitCycles + 16 * (PhaseLockCycles +
                                            PhaseWordsMax)) + SearchCycles;
  localparam int unsigned CentringMax     = FifoClearCycles + 2;
  localparam int unsigned ScanMax         = CoarseMax + RefMax + PhaseMax + CentringMax;
  localparam int unsigned ScanMin         = CoarseWords * (FifoClearCycles + CoarseWords);

  // PRBS7 stays on the line long enough for the far die, released up to 1 us later, to finish
  // its longest scans. The hold counts units of 32 cycles from PRBS start.
  localparam int unsigned PrbsHoldUnitLog2 = 5;
  localparam int unsigned PrbsHoldCycles   = PrbsStartCycles + ScanMax + SkewCycles;
  localparam logic [7:0]  PrbsHoldReset    = 8'((PrbsHoldCycles + 31) / 32);

  // Word alignment runs from done_o, which comes at least PrbsStartCycles + ScanMin after PRBS
  // start, to the far start word, which arrives at most the skew, the hold, the markers and 32
  // cycles of receive pipeline after it.
  localparam int unsigned WordAlignMax = SkewCycles + 32 * PrbsHoldReset + MarkerWords + 1 + 32 -
                                         PrbsStartCycles - ScanMin;

  // Time-out limits count units of 64 word cycles, one a state from clock detect to word align.
  // Each is the state's longest legal stay plus an eighth, rounded up to a whole unit.
  localparam int unsigned TimeoutUnitLog2 = 6;

  function automatic logic [7:0] timeout_units(int unsigned cycles);
    return 8'((cycles + cycles / 8 + 63) / 64);
  endfunction

  localparam logic [79:0] TimeoutReset = {
    timeout_units(WordAlignMax),
    timeout_units(CentringMax),
    timeout_units(PhaseMax),
    timeout_units(RefMax),
    timeout_units(CoarseMax),
    timeout_units(PrbsStartCycles),
    timeout_units(ReleaseCycles),
    timeout_units(RestoreCycles),
    timeout_units(CalCycles),
    timeout_units(ClockDetectCycles)
  };

  // Marker and start words, bit 0 first on the wire. Each holds four ones and has eight distinct
  // rotations, neither is an 8-bit window of either PRBS7 sequence at any bit offset, the start
  // word is no rotation of the marker, and no window across a marker-to-start boundary equals the
  // marker. The loopback testbench checks all of this against prbs7_word.
  localparam logic [7:0]  MarkerWord    = 8'h2D;
  localparam logic [7:0]  StartWord     = 8'h56;
  localparam int unsigned MarkerMatches = 4;
  localparam logic [6:0]  ScrambleSeed  = 7'h7F;

  // Register map
  localparam logic [5:0] RegControl        = 6'h00;
  localparam logic [5:0] RegRestoreCode    = 6'h01;
  localparam logic [5:0] RegRefhDefault    = 6'h02;
  localparam logic [5:0] RegReflDefault    = 6'h03;
  localparam logic [5:0] RegDelayDefault   = 6'h04;
  localparam logic [5:0] RegPrbsSeed       = 6'h05;
  localparam logic [5:0] RegSettle         = 6'h06;
  localparam logic [5:0] RegCoarseLimit    = 6'h07;
  localparam logic [5:0] RegPassLimit      = 6'h08;
  localparam logic [5:0] RegPrbsHold       = 6'h09;
  localparam logic [5:0] RegOverrideEnable = 6'h0A;
  localparam logic [5:0] RegRefhOverride   = 6'h0B;
  localparam logic [5:0] RegReflOverride   = 6'h0C;
  localparam logic [5:0] RegDelayOverride  = 6'h0D;
  localparam logic [5:0] RegTrimN0Override = 6'h0E;
  localparam logic [5:0] RegTrimN1Override = 6'h0F;
  localparam logic [5:0] RegTrimP0Override = 6'h10;
  localparam logic [5:0] RegTrimP1Override = 6'h11;
  localparam logic [5:0] RegRefhLow        = 6'h12;
  localparam logic [5:0] RegRefhHigh       = 6'h13;
  localparam logic [5:0] RegReflLow        = 6'h14;
  localparam logic [5:0] RegReflHigh       = 6'h15;
  localparam logic [5:0] RegPhasePassLow   = 6'h16;
  localparam logic [5:0] RegPhasePassHigh  = 6'h17;
  localparam logic [5:0] RegCoarseCode     = 6'h18;
  localparam logic [5:0] RegCoarseErrors   = 6'h19;
  localparam logic [5:0] RegErrorsH        = 6'h1A;
  localparam logic [5:0] RegErrorsL        = 6'h1B;
  localparam logic [5:0] RegBitsH          = 6'h1C;
  localparam logic [5:0] RegBitsL          = 6'h1D;
  localparam logic [5:0] RegRefPoints      = 6'h1E;
  localparam logic [5:0] RegTimeoutBase    = 6'h20;
  localparam logic [5:0] RegCoarseSpread   = 6'h2A;
  localparam logic [5:0] RegDrain          = 6'h2B;
  localparam logic [5:0] RegStatus         = 6'h30;
  localparam logic [5:0] RegError          = 6'h31;
  localparam logic [5:0] RegRefhCode       = 6'h32;
  localparam logic [5:0] RegReflCode       = 6'h33;
  localparam logic [5:0] RegDelayCode      = 6'h34;
  localparam logic [5:0] RegTrimN0         = 6'h35;
  localparam logic [5:0] RegTrimN1         = 6'h36;
  localparam logic [5:0] RegTrimP0         = 6'h37;
  localparam logic [5:0] RegTrimP1         = 6'h38;
  localparam logic [5:0] RegLink           = 6'h39;

  // PRBS7 of either polynomial: x^7 + x^6 + 1, or x^7 + x^3 + 1 with alternate set. The state
  // holds the last seven bits with the newest in bit 0, and bit 0 of a word goes first on the
  // wire, as in the lane bench. Die L sends the first and checks the second, die R the reverse.
  /* verilator lint_off UNUSEDSIGNAL */
  function automatic logic prbs7_bit(logic [6:0] state, logic alternate);
    return state[6] ^ (alternate ? state[2] : state[5]);
  endfunction
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic [7:0] prbs7_word(logic [6:0] state, logic alternate);
    logic [6:0] lfsr;
    logic [7:0] word;
    lfsr = state;
    word = '0;
    for (int i = 0; i < 8; i++) begin
      word[i] = prbs7_bit(lfsr, alternate);
      lfsr = {lfsr[5:0], word[i]};
    end
    return word;
  endfunction

  // state after a word: its last seven bits
  function automatic logic [6:0] prbs7_after(logic [7:0] word);
    logic [6:0] lfsr;
    for (int i = 0; i < 7; i++) begin
      lfsr[i] = word[7 - i];
    end
    return lfsr;
  endfunction

  // Whether two PRBS7 states of one polynomial lie an even number of bits apart, up to
  // AlignShiftMax either way
  function automatic logic prbs7_even_shift(logic [6:0] a, logic [6:0] b, logic alternate);
    logic [6:0] ahead_a, ahead_b;
    logic       even;
    ahead_a = a;
    ahead_b = b;
    even    = (a == b);
    for (int i = 1; i <= int'(AlignShiftMax); i++) begin
      ahead_a = {ahead_a[5:0], prbs7_bit(ahead_a, alternate)};
      ahead_b = {ahead_b[5:0], prbs7_bit(ahead_b, alternate)};
      if (i % 2 == 0) begin
        even = even || (ahead_a == b) || (ahead_b == a);
      end
    end
    return even;
  endfunction

endpackage
