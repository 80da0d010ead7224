// Bring-up sequencer of one die
//
// The receive side walks the training steps from clock detect to user data, starting the offset
// calibration, the margin scan and word alignment in turn, with a time-out in every step before
// user data. The line side (tie switch, drivers and the transmit words) keeps its own timetable
// from reset: calibration, restore, release, PRBS7 until the hold ends, the markers, the start
// word and user words. An error stops only the receive side, so the far die still gets a release,
// PRBS7 and markers on time and trains normally.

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
  input  logic [3:0]      words_i,
  input  logic            cal_done_i,
  input  logic            cal_kind_p_i,
  input  logic            scan_done_i,
  input  logic            scan_fail_i,
  input  error_cause_e    scan_cause_i,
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
  output logic            align_enable_o,
  output logic            abort_o
);

  typedef enum logic [2:0] {
    LineDetect  = 3'd0,
    LineCal     = 3'd1,
    LineRestore = 3'd2,
    LineRelease = 3'd3,
    LinePrbs    = 3'd4,
    LineMarker  = 3'd5,
    LineStart   = 3'd6,
    LineUser    = 3'd7
  } line_state_e;

  seq_state_e   state_q, state_d;
  logic         error_q, error_d, done_q, done_d;
  error_cause_e cause_q, cause_d;
  logic [13:0]  timer_q, timer_d;
  logic [3:0]   words_seen_q;
  logic [6:0]   advances_q, advances_d, window_q, window_d;
  line_state_e  line_q, line_d;
  logic [8:0]   line_timer_q, line_timer_d;
  logic [15:0]  prbs_timer_q, prbs_timer_d;
  logic [7:0]   markers_q, markers_d;
  logic         timed_out, hold_done;
  logic [7:0]   limit;
  logic [3:0]   word_advance;

  assign limit        = (state_q >= StClockDetect && state_q <= StWordAlign) ?
                     timeout_i[state_q - StClockDetect] : 8'hFF;
  assign timed_out    = (state_q != StUserData) && !(state_q == StClockDetect && hold_i) &&
                     (timer_q >= (14'(limit) << TimeoutUnitLog2));
  assign word_advance = words_i - words_seen_q;
  assign hold_done    = prbs_timer_q >= (16'(prbs_hold_i) << PrbsHoldUnitLog2);

  // Receive side
  always_comb begin
    state_d      = state_q;
    error_d      = error_q;
    cause_d      = cause_q;
    done_d       = done_q;
    timer_d      = (timer_q == 14'h3FFF) ? timer_q : timer_q + 14'd1;
    advances_d   = advances_q;
    window_d     = window_q;
    cal_start_o  = 1'b0;
    scan_start_o = 1'b0;
    scan_stage_o = ScanCoarse;

    if (!error_q) begin
      unique case (state_q)
        // The receive clock must advance the word count 32 times in a window of 100 cycles.
        // A window that falls short starts over, and the time-out ends the step.
        StClockDetect: begin
          window_d = window_q + 7'd1;
          if (advances_q < 7'd64) begin
            advances_d = advances_q + 7'(word_advance);
          end
          if (hold_i) begin
            timer_d    = '0;
            window_d   = '0;
            advances_d = '0;
          end else if (window_q == 7'(ClockDetectCycles - 1)) begin
            window_d   = '0;
            advances_d = '0;
            if (advances_q >= 7'(ClockDetectAdvances)) begin
              state_d     = StOffsetCal;
              cal_start_o = 1'b1;
            end
          end
        end
        StOffsetCal: begin
          if (cal_done_i) begin
            state_d = StRestore;
          end
        end
        StRestore: begin
          if (line_q == LineRestore && line_timer_q == 9'(RestoreCycles - 1)) begin
            state_d = StRelease;
          end
        end
        StRelease: begin
          if (line_q == LineRelease && line_timer_q == 9'(ReleaseCycles - 1)) begin
            state_d = StPrbsStart;
          end
        end
        StPrbsStart: begin
          if (prbs_timer_q == 16'(PrbsStartCycles - 1)) begin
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
          if (line_q == LineUser && far_user_i) begin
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
    end

    if (state_d != state_q) begin
      timer_d = '0;
    end
  end

  // Line side
  always_comb begin
    line_d       = line_q;
    line_timer_d = (line_timer_q == 9'h1FF) ? line_timer_q : line_timer_q + 9'd1;
    prbs_timer_d = prbs_timer_q;
    markers_d    = markers_q;

    if (line_q >= LinePrbs && prbs_timer_q != 16'hFFFF) begin
      prbs_timer_d = prbs_timer_q + 16'd1;
    end

    unique case (line_q)
      LineDetect: begin
        if (state_d != StClockDetect || error_d) begin
          line_d = LineCal;
        end
      end
      // With the receive side stopped the calibration's time passes with the node at the
      // restore level, so the release and PRBS start keep their place against the far die.
      LineCal: begin
        if ((!error_d && state_d == StRestore) ||
            (error_d && line_timer_q >= 9'(CalCycles - 1))) begin
          line_d = LineRestore;
        end
      end
      LineRestore: begin
        if (line_timer_q == 9'(RestoreCycles - 1)) begin
          line_d = LineRelease;
        end
      end
      LineRelease: begin
        if (line_timer_q == 9'(ReleaseCycles - 1)) begin
          line_d       = LinePrbs;
          prbs_timer_d = '0;
        end
      end
      LinePrbs: begin
        if (hold_done) begin
          line_d    = LineMarker;
          markers_d = '0;
        end
      end
      LineMarker: begin
        markers_d = markers_q + 8'd1;
        if (markers_q == 8'(MarkerWords - 1)) begin
          line_d = LineStart;
        end
      end
      LineStart: line_d = LineUser;
      LineUser: ;
      default: line_d = LineDetect;
    endcase

    if (line_d != line_q) begin
      line_timer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StClockDetect;
      error_q      <= 1'b0;
      cause_q      <= ErrNone;
      done_q       <= 1'b0;
      timer_q      <= '0;
      words_seen_q <= '0;
      advances_q   <= '0;
      window_q     <= '0;
      line_q       <= LineDetect;
      line_timer_q <= '0;
      prbs_timer_q <= '0;
      markers_q    <= '0;
    end else begin
      state_q      <= state_d;
      error_q      <= error_d;
      cause_q      <= cause_d;
      done_q       <= done_d;
      timer_q      <= timer_d;
      words_seen_q <= words_i;
      advances_q   <= advances_d;
      window_q     <= window_d;
      line_q       <= line_d;
      line_timer_q <= line_timer_d;
      prbs_timer_q <= prbs_timer_d;
      markers_q    <= markers_d;
    end
  end

  // Line and code control
  always_comb begin
    tie_h_o   = 1'b0;
    tie_l_o   = 1'b0;
    restore_o = 1'b0;
    tx_mode_o = TxZero;
    unique case (line_q)
      LineDetect, LineRestore: begin
        tie_l_o   = 1'b1;
        restore_o = 1'b1;
      end
      LineCal: begin
        if (error_q) begin
          tie_l_o   = 1'b1;
          restore_o = 1'b1;
        end else begin
          tie_h_o = ~cal_kind_p_i;
          tie_l_o = cal_kind_p_i;
          if (!cal_kind_p_i) begin
            tx_mode_o = TxOnes;
          end
        end
      end
      // RefL leaves the restore code one cycle after the tie opens
      LineRelease: restore_o = (line_timer_q == 9'd0);
      LinePrbs:    tx_mode_o = TxPrbs;
      LineMarker:  tx_mode_o = TxMarker;
      LineStart:   tx_mode_o = TxStart;
      LineUser: begin
        if (error_q) begin
          tx_mode_o = TxIdle;
        end else begin
          tx_mode_o = TxUser;
        end
      end
      default: ;
    endcase
  end

  assign state_o        = state_q;
  assign error_o        = error_q;
  assign cause_o        = cause_q;
  assign done_o         = done_q;
  assign user_ready_o   = !error_q && (line_q == LineUser);
  assign fast_o         = fast_force_i ||
                          (fast_start_i && !error_q && state_q == StPrbsStart);
  assign scan_codes_o   = (state_q >= StCoarsePhase);
  assign load_seed_o    = (line_q == LinePrbs) && (prbs_timer_q == 16'd0);
  assign align_enable_o = !error_q && (state_q == StWordAlign || state_q == StUserData);
  assign abort_o        = error_q;

endmodule
