// Margin scan: coarse phase, reference scan, phase scan and centring
//
// Each stage is a row of points, and a point changes a code, waits (with a FIFO clear and a
// checker relock after a delay-code change) and then counts checked words. The coarse phase and
// centring take the middle of the longest run of best delay codes, which never wraps from 15 to 0.
// The reference scan steps RefH and RefL together, upward from their defaults and then downward,
// and a side ends for a reference after two failing codes in a row once it has passed somewhere.
// Each reference is judged on the bits of its own class only and ends at the middle of its
// passing codes.

module slice_margin_scan
  import slice_pkg::*;
(
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         start_i,
  input  scan_stage_e  stage_i,
  input  logic [5:0]   refh_default_i,
  input  logic [5:0]   refl_default_i,
  input  logic [7:0]   settle_i,
  input  logic [7:0]   coarse_limit_i,
  input  logic [7:0]   pass_limit_i,
  input  logic         locked_i,
  input  logic         count_valid_i,
  input  logic [3:0]   errors_h_i,
  input  logic [3:0]   errors_l_i,
  input  logic [3:0]   bits_h_i,
  input  logic [3:0]   bits_l_i,
  output logic [5:0]   refh_code_o,
  output logic [5:0]   refl_code_o,
  output logic [3:0]   delay_code_o,
  output logic         fifo_clear_o,
  output logic         relock_o,
  output logic         done_o,
  output logic         fail_o,
  output error_cause_e cause_o,
  output logic [3:0]   coarse_code_o,
  output logic [7:0]   coarse_errors_o,
  output logic [7:0]   errors_h_o,
  output logic [7:0]   errors_l_o,
  output logic [7:0]   bits_h_o,
  output logic [7:0]   bits_l_o,
  output logic [5:0]   refh_low_o,
  output logic [5:0]   refh_high_o,
  output logic [5:0]   refl_low_o,
  output logic [5:0]   refl_high_o,
  output logic [15:0]  phase_pass_o
);

  typedef enum logic [2:0] {
    PointIdle   = 3'd0,
    PointWait   = 3'd1,
    PointCount  = 3'd2,
    PointMask   = 3'd3,
    PointSearch = 3'd4,
    PointFinish = 3'd5
  } point_state_e;

  function automatic logic [7:0] add_saturated(logic [7:0] total, logic [3:0] amount);
    logic [8:0] sum;
    sum = {1'b0, total} + {5'd0, amount};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  point_state_e state_q, state_d;
  scan_stage_e  stage_q, stage_d;
  logic [8:0]   timer_q, timer_d;
  logic [8:0]   wait_cycles;
  logic         clear_q, clear_d;
  logic [5:0]   words_q, words_d;
  logic [7:0]   errors_h_q, errors_h_d, errors_l_q, errors_l_d;
  logic [7:0]   bits_h_q, bits_h_d, bits_l_q, bits_l_d;
  logic [7:0]   last_errors_h_q, last_errors_h_d, last_errors_l_q, last_errors_l_d;
  logic [7:0]   last_bits_h_q, last_bits_h_d, last_bits_l_q, last_bits_l_d;
  logic [3:0]   delay_q, delay_d;
  logic [5:0]   refh_q, refh_d, refl_q, refl_d;
  logic [7:0]   coarse_errors_q [16];
  logic [7:0]   coarse_errors_d [16];
  logic         any_locked_q, any_locked_d;
  logic [3:0]   coarse_code_q, coarse_code_d;
  logic [7:0]   coarse_min_q, coarse_min_d;
  logic         down_q, down_d;
  logic [6:0]   points_q, points_d;
  logic         done_h_q, done_h_d, done_l_q, done_l_d;
  logic         seen_h_q, seen_h_d, seen_l_q, seen_l_d;
  logic         run_h_q, run_h_d, run_l_q, run_l_d;
  logic [5:0]   low_h_q, low_h_d, high_h_q, high_h_d, low_l_q, low_l_d, high_l_q, high_l_d;
  logic [15:0]  pass_q, pass_d;
  logic [15:0]  mask_q, mask_d;
  logic [3:0]   index_q, index_d;
  logic [4:0]   run_start_q, run_start_d, run_length_q, run_length_d;
  logic [4:0]   best_start_q, best_start_d, best_length_q, best_length_d;
  logic [3:0]   centre_q, centre_d;
  logic [1:0]   tries_q, tries_d;
  logic         done_q, done_d, fail_q, fail_d;
  error_cause_e cause_q, cause_d;

  // point results, valid while point_end is set
  logic         point_end, point_locked, point_full, pass_h, pass_l;
  logic [7:0]   point_errors_h, point_errors_l, point_bits_h, point_bits_l;
  logic [7:0]   point_value;

  // A point waits wait_cycles, then up to LockSlack more cycles for the checker to lock.
  assign wait_cycles = (stage_q == ScanCoarse) ? 9'(CoarseWait) :
                       (stage_q == ScanCentre) ? 9'(FifoClearCycles) :
                       {1'b0, settle_i} + 9'(DrainCycles);

  // running sums with the word arriving now
  always_comb begin
    point_errors_h = add_saturated(errors_h_q, errors_h_i);
    point_errors_l = add_saturated(errors_l_q, errors_l_i);
    point_bits_h   = add_saturated(bits_h_q, bits_h_i);
    point_bits_l   = add_saturated(bits_l_q, bits_l_i);
    point_locked   = 1'b1;
    point_end      = 1'b0;
    if (state_q == PointWait && timer_q == wait_cycles + 9'(LockSlack - 1) && !locked_i &&
        stage_q != ScanCentre) begin
      point_end    = 1'b1;
      point_locked = 1'b0;
    end else if (state_q == PointCount && count_valid_i) begin
      if (stage_q == ScanCoarse) begin
        point_end = (words_q == 6'(CoarseWords - 1));
      end else begin
        point_end = (point_bits_h >= 8'(ClassBits) && point_bits_l >= 8'(ClassBits)) ||
                    words_q == 6'(CountWordsMax - 1);
      end
    end
    point_full = point_locked && point_bits_h >= 8'(ClassBits) && point_bits_l >= 8'(ClassBits);
    pass_h     = point_full && point_errors_h <= pass_limit_i;
    pass_l     = point_full && point_errors_l <= pass_limit_i;

    // a coarse point that never locked counts every bit as wrong
    point_value = point_locked ? point_errors_h + point_errors_l : 8'(CoarseWords * 8);
  end

  always_comb begin
    state_d         = state_q;
    stage_d         = stage_q;
    timer_d         = timer_q;
    clear_d         = clear_q;
    words_d         = words_q;
    errors_h_d      = errors_h_q;
    errors_l_d      = errors_l_q;
    bits_h_d        = bits_h_q;
    bits_l_d        = bits_l_q;
    last_errors_h_d = last_errors_h_q;
    last_errors_l_d = last_errors_l_q;
    last_bits_h_d   = last_bits_h_q;
    last_bits_l_d   = last_bits_l_q;
    delay_d         = delay_q;
    refh_d          = refh_q;
    refl_d          = refl_q;
    for (int code = 0; code < 16; code++) begin
      coarse_errors_d[code] = coarse_errors_q[code];
    end
    any_locked_d    = any_locked_q;
    coarse_code_d   = coarse_code_q;
    coarse_min_d    = coarse_min_q;
    down_d          = down_q;
    points_d        = points_q;
    done_h_d        = done_h_q;
    done_l_d        = done_l_q;
    seen_h_d        = seen_h_q;
    seen_l_d        = seen_l_q;
    run_h_d         = run_h_q;
    run_l_d         = run_l_q;
    low_h_d         = low_h_q;
    high_h_d        = high_h_q;
    low_l_d         = low_l_q;
    high_l_d        = high_l_q;
    pass_d          = pass_q;
    mask_d          = mask_q;
    index_d         = index_q;
    run_start_d     = run_start_q;
    run_length_d    = run_length_q;
    best_start_d    = best_start_q;
    best_length_d   = best_length_q;
    centre_d        = centre_q;
    tries_d         = tries_q;
    done_d          = 1'b0;
    fail_d          = 1'b0;
    cause_d         = cause_q;

    // point progress
    unique case (state_q)
      PointIdle: ;
      PointWait: begin
        timer_d = timer_q + 9'd1;
        if (timer_q >= wait_cycles - 9'd1) begin
          if (stage_q == ScanCentre) begin
            state_d = PointIdle;
            done_d  = 1'b1;
          end else if (locked_i) begin
            state_d    = PointCount;
            words_d    = '0;
            errors_h_d = '0;
            errors_l_d = '0;
            bits_h_d   = '0;
            bits_l_d   = '0;
          end
        end
      end
      PointCount: begin
        if (count_valid_i) begin
          words_d    = words_q + 6'd1;
          errors_h_d = point_errors_h;
          errors_l_d = point_errors_l;
          bits_h_d   = point_bits_h;
          bits_l_d   = point_bits_l;
        end
      end
      // Middle of the longest run in the mask, one code a cycle. Codes 0 and 15 are not
      // neighbours, an even run takes its lower middle and the first of equal runs wins.
      PointMask: begin
        for (int code = 0; code < 16; code++) begin
          mask_d[code] = (stage_q == ScanCoarse) ? (coarse_errors_q[code] == coarse_min_q) :
                                                   pass_q[code];
        end
        index_d       = '0;
        run_length_d  = '0;
        best_length_d = '0;
        best_start_d  = '0;
        state_d       = PointSearch;
      end
      PointSearch: begin
        if (mask_q[index_q]) begin
          if (run_length_q == 5'd0) begin
            run_start_d = {1'b0, index_q};
          end
          run_length_d = run_length_q + 5'd1;
          if (run_length_d > best_length_q) begin
            best_length_d = run_length_d;
            best_start_d  = run_start_d;
          end
        end else begin
          run_length_d = '0;
        end
        index_d = index_q + 4'd1;
        if (index_q == 4'd15) begin
          state_d = PointFinish;
        end
      end
      PointFinish: begin
        state_d  = PointIdle;
        centre_d = 4'(best_start_q + ((best_length_q - 5'd1) >> 1));
        unique case (stage_q)
          ScanCoarse: begin
            coarse_code_d = centre_d;
            delay_d       = centre_d;
            if (!any_locked_q) begin
              fail_d  = 1'b1;
              cause_d = ErrNoLock;
            end else if (coarse_min_q > coarse_limit_i) begin
              fail_d  = 1'b1;
              cause_d = ErrCoarseFraction;
            end else begin
              done_d = 1'b1;
            end
          end
          ScanRef: begin
            if (!seen_h_q || !seen_l_q) begin
              fail_d  = 1'b1;
              cause_d = ErrRefRange;
            end else begin
              refh_d = 6'((7'(low_h_q) + 7'(high_h_q)) >> 1);
              refl_d = 6'((7'(low_l_q) + 7'(high_l_q)) >> 1);
              done_d = 1'b1;
            end
          end
          ScanPhase: begin
            if (best_length_q == 5'd0) begin
              fail_d  = 1'b1;
              cause_d = ErrPhaseRange;
            end else begin
              done_d = 1'b1;
            end
          end
          default: ;
        endcase
      end
      default: state_d = PointIdle;
    endcase

    // judge the point and start the next one
    if (point_end) begin
      // a point that never locked reads as saturated errors and no bits
      last_errors_h_d = point_locked ? point_errors_h : 8'hFF;
      last_errors_l_d = point_locked ? point_errors_l : 8'hFF;
      last_bits_h_d   = point_locked ? point_bits_h : '0;
      last_bits_l_d   = point_locked ? point_bits_l : '0;
      state_d         = PointWait;
      timer_d         = '0;
      clear_d         = 1'b0;

      unique case (stage_q)
        ScanCoarse: begin
          coarse_errors_d[delay_q] = point_value;
          if (point_value < coarse_min_q) begin
            coarse_min_d = point_value;
          end
          any_locked_d = any_locked_q | point_locked;
          clear_d      = 1'b1;
          delay_d      = delay_q + 4'd1;
          if (delay_q == 4'd15) begin
            state_d = PointMask;
            delay_d = delay_q;
          end
        end

        // The reference scan needs a locked checker and learns nothing about the references
        // from a point that never locked, so it tries the lock again before giving up.
        ScanRef: begin
          if (!point_locked) begin
            clear_d = 1'b1;
            tries_d = tries_q + 2'd1;
            if (tries_q == 2'(LockTries - 1)) begin
              state_d = PointIdle;
              fail_d  = 1'b1;
              cause_d = ErrNoLock;
            end
          end else begin
            tries_d = '0;
            if (!done_h_q) begin
              if (pass_h) begin
                seen_h_d = 1'b1;
                run_h_d  = 1'b0;
                if (!seen_h_q || refh_q < low_h_q) begin
                  low_h_d = refh_q;
                end
                if (!seen_h_q || refh_q > high_h_q) begin
                  high_h_d = refh_q;
                end
              end else if (seen_h_q) begin
                run_h_d = 1'b1;
                if (run_h_q) begin
                  done_h_d = 1'b1;
                end
              end
              if (down_q ? (refh_q == 6'd0) : (refh_q == 6'd63)) begin
                done_h_d = 1'b1;
              end
            end
            if (!done_l_q) begin
              if (pass_l) begin
                seen_l_d = 1'b1;
                run_l_d  = 1'b0;
                if (!seen_l_q || refl_q < low_l_q) begin
                  low_l_d = refl_q;
                end
                if (!seen_l_q || refl_q > high_l_q) begin
                  high_l_d = refl_q;
                end
              end else if (seen_l_q) begin
                run_l_d = 1'b1;
                if (run_l_q) begin
                  done_l_d = 1'b1;
                end
              end
              if (down_q ? (refl_q == 6'd0) : (refl_q == 6'd63)) begin
                done_l_d = 1'b1;
              end
            end

            points_d = points_q + 7'd1;
            if (points_d == 7'(RefPointsMax)) begin
              state_d = PointFinish;
            end else if (done_h_d && done_l_d) begin
              if (down_q || (refh_default_i == 6'd0 && refl_default_i == 6'd0)) begin
                state_d = PointFinish;
              end else begin
                // the downward side starts next to the defaults
                down_d   = 1'b1;
                run_h_d  = 1'b0;
                run_l_d  = 1'b0;
                done_h_d = (refh_default_i == 6'd0);
                done_l_d = (refl_default_i == 6'd0);
                refh_d   = done_h_d ? refh_default_i : refh_default_i - 6'd1;
                refl_d   = done_l_d ? refl_default_i : refl_default_i - 6'd1;
              end
            end else if (down_q) begin
              refh_d = (refh_q == 6'd0) ? refh_q : refh_q - 6'd1;
              refl_d = (refl_q == 6'd0) ? refl_q : refl_q - 6'd1;
            end else begin
              refh_d = (refh_q == 6'd63) ? refh_q : refh_q + 6'd1;
              refl_d = (refl_q == 6'd63) ? refl_q : refl_q + 6'd1;
            end
          end
        end

        ScanPhase: begin
          pass_d[delay_q] = pass_h && pass_l;
          clear_d         = 1'b1;
          delay_d         = delay_q + 4'd1;
          if (delay_q == 4'd15) begin
            state_d = PointMask;
            delay_d = delay_q;
          end
        end

        default: ;
      endcase
    end

    // stage start
    if (start_i) begin
      stage_d = stage_i;
      state_d = PointWait;
      timer_d = '0;
      clear_d = 1'b1;
      unique case (stage_i)
        ScanCoarse: begin
          delay_d      = '0;
          refh_d       = refh_default_i;
          refl_d       = refl_default_i;
          any_locked_d = 1'b0;
          coarse_min_d = 8'hFF;
        end
        ScanRef: begin
          tries_d  = '0;
          refh_d   = refh_default_i;
          refl_d   = refl_default_i;
          down_d   = 1'b0;
          points_d = '0;
          done_h_d = 1'b0;
          done_l_d = 1'b0;
          seen_h_d = 1'b0;
          seen_l_d = 1'b0;
          run_h_d  = 1'b0;
          run_l_d  = 1'b0;
          low_h_d  = '0;
          high_h_d = '0;
          low_l_d  = '0;
          high_l_d = '0;
        end
        ScanPhase: begin
          delay_d = '0;
          pass_d  = '0;
        end
        ScanCentre: begin
          delay_d = centre_q;
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= PointIdle;
      stage_q         <= ScanCoarse;
      timer_q         <= '0;
      clear_q         <= 1'b0;
      words_q         <= '0;
      errors_h_q      <= '0;
      errors_l_q      <= '0;
      bits_h_q        <= '0;
      bits_l_q        <= '0;
      last_errors_h_q <= '0;
      last_errors_l_q <= '0;
      last_bits_h_q   <= '0;
      last_bits_l_q   <= '0;
      delay_q         <= DelayDefaultReset;
      refh_q          <= RefDefaultReset;
      refl_q          <= RefDefaultReset;
      any_locked_q    <= 1'b0;
      coarse_code_q   <= '0;
      coarse_min_q    <= '0;
      down_q          <= 1'b0;
      points_q        <= '0;
      done_h_q        <= 1'b0;
      done_l_q        <= 1'b0;
      seen_h_q        <= 1'b0;
      seen_l_q        <= 1'b0;
      run_h_q         <= 1'b0;
      run_l_q         <= 1'b0;
      low_h_q         <= '0;
      high_h_q        <= '0;
      low_l_q         <= '0;
      high_l_q        <= '0;
      pass_q          <= '0;
      mask_q          <= '0;
      index_q         <= '0;
      run_start_q     <= '0;
      run_length_q    <= '0;
      best_start_q    <= '0;
      best_length_q   <= '0;
      centre_q        <= '0;
      tries_q         <= '0;
      done_q          <= 1'b0;
      fail_q          <= 1'b0;
      cause_q         <= ErrNone;
      for (int code = 0; code < 16; code++) begin
        coarse_errors_q[code] <= '0;
      end
    end else begin
      state_q         <= state_d;
      stage_q         <= stage_d;
      timer_q         <= timer_d;
      clear_q         <= clear_d;
      words_q         <= words_d;
      errors_h_q      <= errors_h_d;
      errors_l_q      <= errors_l_d;
      bits_h_q        <= bits_h_d;
      bits_l_q        <= bits_l_d;
      last_errors_h_q <= last_errors_h_d;
      last_errors_l_q <= last_errors_l_d;
      last_bits_h_q   <= last_bits_h_d;
      last_bits_l_q   <= last_bits_l_d;
      delay_q         <= delay_d;
      refh_q          <= refh_d;
      refl_q          <= refl_d;
      any_locked_q    <= any_locked_d;
      coarse_code_q   <= coarse_code_d;
      coarse_min_q    <= coarse_min_d;
      down_q          <= down_d;
      points_q        <= points_d;
      done_h_q        <= done_h_d;
      done_l_q        <= done_l_d;
      seen_h_q        <= seen_h_d;
      seen_l_q        <= seen_l_d;
      run_h_q         <= run_h_d;
      run_l_q         <= run_l_d;
      low_h_q         <= low_h_d;
      high_h_q        <= high_h_d;
      low_l_q         <= low_l_d;
      high_l_q        <= high_l_d;
      pass_q          <= pass_d;
      mask_q          <= mask_d;
      index_q         <= index_d;
      run_start_q     <= run_start_d;
      run_length_q    <= run_length_d;
      best_start_q    <= best_start_d;
      best_length_q   <= best_length_d;
      centre_q        <= centre_d;
      tries_q         <= tries_d;
      done_q          <= done_d;
      fail_q          <= fail_d;
      cause_q         <= cause_d;
      for (int code = 0; code < 16; code++) begin
        coarse_errors_q[code] <= coarse_errors_d[code];
      end
    end
  end

  assign refh_code_o     = refh_q;
  assign refl_code_o     = refl_q;
  assign delay_code_o    = delay_q;
  assign fifo_clear_o    = (state_q == PointWait) && clear_q && (timer_q < 9'(FifoClearCycles));
  assign relock_o        = (state_q == PointWait) && clear_q && (timer_q == 9'd0);
  assign done_o          = done_q;
  assign fail_o          = fail_q;
  assign cause_o         = cause_q;
  assign coarse_code_o   = coarse_code_q;
  assign coarse_errors_o = coarse_min_q;
  assign errors_h_o      = last_errors_h_q;
  assign errors_l_o      = last_errors_l_q;
  assign bits_h_o        = last_bits_h_q;
  assign bits_l_o        = last_bits_l_q;
  assign refh_low_o      = low_h_q;
  assign refh_high_o     = high_h_q;
  assign refl_low_o      = low_l_q;
  assign refl_high_o     = high_l_q;
  assign phase_pass_o    = pass_q;

endmodule
