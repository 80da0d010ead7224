// Bring-up sequencer of one die
//
// The sequencer walks the training steps from clock detect to user data, starting the offset
// calibration, the margin scan and word alignment in turn. Every step before user data has a
// time-out from its own limit register, and any failure freezes the state, sets the error
// status and parks the slice as in reset (drivers at 0, node tied to RefL at the restore code).
// PRBS7 stays on the line for the hold register's time after PRBS start, whatever this die's own
// scan length, so the far die can finish its scans before the marker words go out.

module slice_sequencer
  import slice_pkg::*;
(
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            hold_i,
  input  logic            fast_force_i,
  input  logic            fast_start_i,
  input  logic [9:0][7:0] timeout_i,
  input  logic [7:0]      prbs_hold_i,
  input  logic            rx_tick_i,
  input  logic            cal_done_i,
  input  logic [3:0]      cal_flagged_i,
  input  logic            cal_kind_p_i,
  input  logic            scan_done_i,
  input  logic            scan_fail_i,
  input  error_cause_e    scan_cause_i,
  input  logic            aligned_i,
  input  logic            far_user_i,
  output seq_state_e      state_o,
  output logic            error_o,
  output error_cause_e    cause_o,
  output logic            done_o,
  output logic            user_ready_o,
  output logic            tie_h_o,
  output logic            tie_l_o,
  output logic            fast_o,
  output logic            restore_o,
  output logic            scan_codes_o,
  output tx_mode_e        tx_mode_o,
  output logic            load_seed_o,
  output logic            cal_start_o,
  output logic            scan_start_o,
  output scan_stage_e     scan_stage_o,
  output logic            align_enable_o
);

  typedef enum logic [1:0] {
    PhasePrbs   = 2'd0,
    PhaseMarker = 2'd1,
    PhaseStart  = 2'd2,
    PhaseUser   = 2'd3
  } tx_phase_e;

  seq_state_e   state_q, state_d;
  logic         error_q, error_d, done_q, done_d;
  error_cause_e cause_q, cause_d;
  logic [13:0]  timer_q, timer_d;
  logic [5:0]   edges_q, edges_d;
  logic         tick_q;
  logic [15:0]  prbs_timer_q, prbs_timer_d;
  tx_phase_e    phase_q, phase_d;
  logic [4:0]   markers_q, markers_d;
  logic         timed_out, hold_done, in_link;
  logic [7:0]   limit;

  assign limit     = (state_q >= StClockDetect && state_q <= StWordAlign) ?
                     timeout_i[state_q - StClockDetect] : 8'hFF;
  assign timed_out = (state_q != StUserData) && !(state_q == StClockDetect && hold_i) &&
                     (timer_q >= (14'(limit) << TimeoutUnitLog2));
  assign hold_done = prbs_timer_q >= (16'(prbs_hold_i) << PrbsHoldUnitLog2);
  assign in_link   = (state_q == StWordAlign) || (state_q == StUserData);

  always_comb begin
    state_d      = state_q;
    error_d      = error_q;
    cause_d      = cause_q;
    done_d       = done_q;
    timer_d      = (timer_q == 14'h3FFF) ? timer_q : timer_q + 14'd1;
    edges_d      = edges_q;
    prbs_timer_d = prbs_timer_q;
    phase_d      = phase_q;
    markers_d    = markers_q;
    cal_start_o  = 1'b0;
    scan_start_o = 1'b0;
    scan_stage_o = ScanCoarse;

    if (state_q >= StPrbsStart && prbs_timer_q != 16'hFFFF) begin
      prbs_timer_d = prbs_timer_q + 16'd1;
    end

    if (!error_q) begin
      unique case (state_q)
        StClockDetect: begin
          if (rx_tick_i != tick_q && edges_q != 6'h3F) begin
            edges_d = edges_q + 6'd1;
          end
          if (hold_i) begin
            timer_d = '0;
          end else if (timer_q >= 14'(ClockDetectCycles - 1) &&
                       edges_q >= 6'(ClockDetectEdges)) begin
            state_d     = StOffsetCal;
            cal_start_o = 1'b1;
          end
        end
        StOffsetCal: begin
          if (cal_done_i) begin
            if (cal_flagged_i != 4'd0) begin
              error_d = 1'b1;
              cause_d = ErrTrimLimit;
            end else begin
              state_d = StRestore;
            end
          end
        end
        StRestore: begin
          if (timer_q == 14'(RestoreCycles - 1)) begin
            state_d = StRelease;
          end
        end
        StRelease: begin
          if (timer_q == 14'(ReleaseCycles - 1)) begin
            state_d = StPrbsStart;
          end
        end
        StPrbsStart: begin
          if (timer_q == 14'(PrbsStartCycles - 1)) begin
            state_d      = StCoarsePhase;
            scan_start_o = 1'b1;
            scan_stage_o = ScanCoarse;
          end
        end
        StCoarsePhase, StRefScan, StPhaseScan: begin
          if (scan_fail_i) begin
            error_d = 1'b1;
            cause_d = scan_cause_i;
          end else if (scan_done_i) begin
            scan_start_o = 1'b1;
            if (state_q == StCoarsePhase) begin
              state_d      = StRefScan;
              scan_stage_o = ScanRef;
            end else if (state_q == StRefScan) begin
              state_d      = StPhaseScan;
              scan_stage_o = ScanPhase;
            end else begin
              state_d      = StCentring;
              scan_stage_o = ScanCentre;
            end
          end
        end
        StCentring: begin
          if (scan_done_i) begin
            state_d = StWordAlign;
            done_d  = 1'b1;
          end
        end
        StWordAlign: begin
          if (phase_q == PhaseUser && far_user_i) begin
            state_d = StUserData;
          end
        end
        StUserData: ;
        default: begin
          error_d = 1'b1;
          cause_d = ErrTimeout;
        end
      endcase

      if (state_d == state_q && !error_d && timed_out) begin
        error_d = 1'b1;
        cause_d = ErrTimeout;
      end

      // transmit side of word alignment
      if (in_link) begin
        unique case (phase_q)
          PhasePrbs: begin
            if (hold_done) begin
              phase_d   = PhaseMarker;
              markers_d = '0;
            end
          end
          PhaseMarker: begin
            if (markers_q != 5'h1F) begin
              markers_d = markers_q + 5'd1;
            end
            if (markers_q >= 5'(MarkerWords - 1) && aligned_i) begin
              phase_d = PhaseStart;
            end
          end
          PhaseStart: phase_d = PhaseUser;
          PhaseUser: ;
          default: phase_d = PhasePrbs;
        endcase
      end
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StClockDetect;
      error_q      <= 1'b0;
      cause_q      <= ErrNone;
      done_q       <= 1'b0;
      timer_q      <= '0;
      edges_q      <= '0;
      tick_q       <= 1'b0;
      prbs_timer_q <= '0;
      phase_q      <= PhasePrbs;
      markers_q    <= '0;
    end else begin
      state_q      <= state_d;
      error_q      <= error_d;
      cause_q      <= cause_d;
      done_q       <= done_d;
      timer_q      <= timer_d;
      edges_q      <= edges_d;
      tick_q       <= rx_tick_i;
      prbs_timer_q <= prbs_timer_d;
      phase_q      <= phase_d;
      markers_q    <= markers_d;
    end
  end

  // Line and code control
  always_comb begin
    tie_h_o   = 1'b0;
    tie_l_o   = 1'b0;
    restore_o = 1'b0;
    tx_mode_o = TxZero;
    if (error_q) begin
      tie_l_o   = 1'b1;
      restore_o = 1'b1;
    end else begin
      unique case (state_q)
        StClockDetect, StRestore: begin
          tie_l_o   = 1'b1;
          restore_o = 1'b1;
        end
        StOffsetCal: begin
          tie_h_o   = ~cal_kind_p_i;
          tie_l_o   = cal_kind_p_i;
          if (!cal_kind_p_i) begin
            tx_mode_o = TxOnes;
          end
        end
        // RefL leaves the restore code one cycle after the tie opens
        StRelease: restore_o = (timer_q == 14'd0);
        StPrbsStart, StCoarsePhase, StRefScan, StPhaseScan, StCentring: tx_mode_o = TxPrbs;
        StWordAlign, StUserData: begin
          unique case (phase_q)
            PhasePrbs:   tx_mode_o = TxPrbs;
            PhaseMarker: tx_mode_o = TxMarker;
            PhaseStart:  tx_mode_o = TxStart;
            PhaseUser:   tx_mode_o = TxUser;
            default:     tx_mode_o = TxZero;
          endcase
        end
        default: ;
      endcase
    end
  end

  assign state_o        = state_q;
  assign error_o        = error_q;
  assign cause_o        = cause_q;
  assign done_o         = done_q;
  assign user_ready_o   = !error_q && in_link && (phase_q == PhaseUser);
  assign fast_o         = fast_force_i || (fast_start_i && !error_q && state_q == StPrbsStart);
  assign scan_codes_o   = (state_q >= StCoarsePhase);
  assign load_seed_o    = (state_q == StPrbsStart) && (timer_q == 14'd0);
  assign align_enable_o = in_link && !error_q;

endmodule
