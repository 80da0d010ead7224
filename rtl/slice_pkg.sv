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

  typedef enum logic [2:0] {
    ErrNone           = 3'd0,
    ErrTimeout        = 3'd1,
    ErrTrimLimit      = 3'd2,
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

  typedef enum logic [2:0] {
    TxZero   = 3'd0,
    TxOnes   = 3'd1,
    TxPrbs   = 3'd2,
    TxMarker = 3'd3,
    TxStart  = 3'd4,
    TxUser   = 3'd5
  } tx_mode_e;

  // Reset values of the presets
  localparam logic [5:0] RestoreCodeReset  = 6'd50;
  localparam logic [5:0] RefDefaultReset   = 6'd28;
  localparam logic [3:0] DelayDefaultReset = 4'd8;
  localparam logic [6:0] PrbsSeedReset     = 7'h7F;
  localparam logic [7:0] SettleReset       = 8'd11;
  localparam logic [7:0] CoarseLimitReset  = 8'd16;
  localparam logic [7:0] PassLimitReset    = 8'd0;
  localparam logic [7:0] PrbsHoldReset     = 8'd176;

  // Time-out limits count units of 64 word cycles, one a state from clock detect to word align
  localparam int unsigned TimeoutUnitLog2 = 6;
  localparam logic [79:0] TimeoutReset = {
    8'd128,  // word align
    8'd1,    // centring
    8'd24,   // phase scan
    8'd64,   // reference scan
    8'd16,   // coarse phase
    8'd8,    // PRBS start
    8'd4,    // release
    8'd4,    // restore
    8'd8,    // offset calibration
    8'd4     // clock detect
  };

  // Sequencer step lengths in word cycles
  localparam int unsigned ClockDetectCycles = 100;
  localparam int unsigned ClockDetectEdges  = 32;
  localparam int unsigned RestoreCycles     = 150;
  localparam int unsigned ReleaseCycles     = 150;
  localparam int unsigned PrbsStartCycles   = 250;
  localparam int unsigned PrbsHoldUnitLog2  = 5;

  // Offset calibration: wait, then 32 decisions of each slicer in 8 words
  localparam int unsigned CalWaitCycles = 16;
  localparam int unsigned CalWords      = 8;

  // Scan points
  localparam int unsigned FifoClearCycles = 4;
  localparam int unsigned CoarseWait      = 15;
  localparam int unsigned CoarseWords     = 16;
  localparam int unsigned DrainCycles     = 8;
  localparam int unsigned ClassBits       = 127;
  localparam int unsigned CountWordsMax   = 48;
  localparam int unsigned RefPointsMax    = 64;
  localparam int unsigned LockSlack       = 8;
  localparam int unsigned LockTries       = 3;

  // Checker lock: a clean word, then at most VerifyErrors wrong bits in VerifyWords free-running
  localparam int unsigned VerifyWords  = 2;
  localparam int unsigned VerifyErrors = 2;

  // Receive FIFO: reading starts once the synchronised write pointer is this many words ahead
  localparam int unsigned FifoStart = 3;

  // Word alignment and scrambling
  // Both words hold four ones, and every rotation of the marker differs from the others and from
  // the start word.
  localparam logic [7:0] MarkerWord    = 8'h17;
  localparam logic [7:0] StartWord     = 8'hE8;
  localparam int unsigned MarkerWords  = 16;
  localparam int unsigned MarkerMatches = 3;
  localparam logic [6:0] ScrambleSeed  = 7'h7F;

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
  localparam logic [5:0] RegTimeoutBase    = 6'h20;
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

  // PRBS7, x^7 + x^6 + 1. The state holds the last seven bits with the newest in bit 0, and
  // bit 0 of a word goes first on the wire, as in the lane bench.
  function automatic logic [7:0] prbs7_word(logic [6:0] state);
    logic [6:0] lfsr;
    logic [7:0] word;
    lfsr = state;
    word = '0;
    for (int i = 0; i < 8; i++) begin
      word[i] = lfsr[6] ^ lfsr[5];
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

endpackage
