// Margin scan: coarse phase, reference scan, phase scan and centring
//
// Each stage is a row of points, and a point changes a code, waits, and then counts checked
// words. A delay-code change clears the FIFO and restarts the checker: the coarse phase compares
// self-synchronised over 128 bits, and the phase scan relocks strictly. The reference scan locks
// once at its entry, then steps RefH and RefL with the checker running free, each reference on
// its own path (up from its default, then down) and judged on its own class. The coarse and phase
// winners are the middle of the longest run of good delay codes, which never wraps from 15 to 0.
// The coarse search then takes a second pass over its best run, because a far transition inside
// the run costs only a few errors at the code it crosses: the winner is the middle of the longest
// stretch at the run's fewest errors.
//
// A far transition between the N and the P slicers' decisions can still pass a short count. So
// the reference scan moves off the coarse code once when its first point passes one class only
// (and goes back if a class still fails there), and the phase scan passes a code only at both
// margins, each reference code a quarter of its passing span above its centre and then below.
//
// Neither pass sees a far transition whose step moves both classes within one delay step, since
// the checker takes whichever bit it is given and a code just past the transition errs on a few
// patterns only. So the coarse phase and the first phase pass keep the checker's state at the end
// of the last code where it was known (locked, or self-synchronised after two clean words),
// advance it a word every cycle, and compare the next known code's with it. Between two codes of
// one far bit's eye the stream moves by an even number of bits; an odd shift is the far
// transition, and a run of codes ends there.

module slice_margin_scan
  import slice_pkg::*;
(
  input  logic         clk_i,
  input  logic         rst_ni,
  input  logic         start_i,
  input  scan_stage_e  stage_i,
  input  logic         abort_i,
  input  logic [5:0]   refh_default_i,
  input  logic [5:0]   refl_default_i,
  input  logic [7:0]   settle_i,
  input  logic [7:0]   drain_i,
  input  logic [7:0]   coarse_limit_i,
  input  logic [7:0]   coarse_spread_i,
  input  logic [7:0]   pass_limit_i,
  input  logic         locked_i,
  input  logic         count_valid_i,
  input  logic [3:0]   errors_h_i,
  input  logic [3:0]   errors_l_i,
  input  logic [3:0]   bits_h_i,
  input  logic [3:0]   bits_l_i,
  input  logic [3:0]   ones_i,
  input  logic [6:0]   check_state_i,
  input  logic         alternate_i,
  output logic [5:0]   refh_code_o,
  output logic [5:0]   refl_code_o,
  output logic [3:0]   delay_code_o,
  output logic         fifo_clear_o,
  output logic         relock_o,
  output check_mode_e  check_mode_o,
  output logic         done_o,
  output logic         fail_o,
  output error_cause_e cause_o,
  output logic [3:0]   coarse_code_o,
  output logic [7:0]   coarse_errors_o,
  output logic [7:0]   errors_h_o,
  output logic [7:0]   errors_l_o,
  output logic [7:0]   bits_h_o,
  output logic [7:0]   bits_l_o,
  output logic [6:0]   ref_points_o,
  output logic [5:0]   refh_low_o,
  output logic [5:0]   refh_high_o,
  output logic [5:0]   refl_low_o,
  output logic [5:0]   refl_high_o,
  output logic [15:0]  phase_pass_o
);

  typedef enum logic [1:0] {
    MoveNone = 2'd0,
    MoveAway = 2'd1,
    MoveBack = 2'd2
  } move_e;

  typedef enum logic [2:0] {
    PointIdle   = 3'd0,
    PointWait   = 3'd1,
    PointCount  = 3'd2,
    PointMask   = 3'd3,
    PointSearch = 3'd4,
    PointFinish = 3'd5
  } point_state_e;

  // One reference's path through the scan
  typedef struct packed {
    logic [5:0] code;
    logic       down;
    logic       done;
    logic       seen;
    logic [1:0] fails;
    logic [5:0] low;
    logic [5:0] high;
  } ref_path_t;

  function automatic logic [5:0] middle(logic [5:0] low, logic [5:0] high);
    return 6'((7'(low) + 7'(high)) >> 1);
  endfunction

  // A reference for the phase scan: its centre code moved by a quarter of its passing span,
  // rounded, and held within the ladder
  function automatic logic [5:0] margin_code(logic [5:0] low, logic [5:0] high, logic up);
    logic [5:0] centre;
    logic [6:0] margin, moved;
    centre = middle(low, high);
    margin = (7'(high - low) + 7'd2) >> 2;
    if (up) begin
      moved = 7'(centre) + margin;
      return moved > 7'd63 ? 6'd63 : moved[5:0];
    end
    return 7'(centre) > margin ? centre - margin[5:0] : 6'd0;
  endfunction

  function automatic ref_path_t ref_path_start(logic [5:0] default_code);
    ref_path_t path;
    path      = '0;
    path.code = default_code;
    return path;
  endfunction

  // A side ends at its code limit or after two failing codes in a row once the reference has
  // passed anywhere. A finished reference waits at the middle of its passing codes.
  function automatic ref_path_t ref_path_step(ref_path_t path, logic pass,
                                              logic [5:0] default_code);
    ref_path_t next;
    logic      side_end;
    next     = path;
    side_end = 1'b0;
    if (!path.done) begin
      if (pass) begin
        next.seen  = 1'b1;
        next.fails = '0;
        if (!path.seen || path.code < path.low) begin
          next.low = path.code;
        end
        if (!path.seen || path.code > path.high) begin
          next.high = path.code;
        end
      end else if (path.seen) begin
        next.fails = path.fails + 2'd1;
        side_end   = (next.fails == 2'd2);
      end
      if (path.down ? (path.code == 6'd0) : (path.code == 6'd63)) begin
        side_end = 1'b1;
      end

      if (!side_end) begin
        next.code = path.down ? path.code - 6'd1 : path.code + 6'd1;
      end else if (!path.down && default_code != 6'd0) begin
        next.down  = 1'b1;
        next.fails = '0;
        next.code  = default_code - 6'd1;
      end else begin
        next.done = 1'b1;
        if (next.seen) begin
          next.code = middle(next.low, next.high);
        end
      end
    end
    return next;
  endfunction

  // lowest code from first on that the mask holds
  function automatic logic [4:0] next_code(logic [15:0] mask, logic [4:0] first);
    logic [4:0] found;
    found = 5'd16;
    for (int code = 15; code >= 0; code--) begin
      if (mask[code] && 5'(code) >= first) begin
        found = 5'(code);
      end
    end
    return found;
  endfunction

  function automatic logic [7:0] add_saturated(logic [7:0] total, logic [3:0] amount);
    logic [8:0] sum;
    sum = {1'b0, total} + {5'd0, amount};
    return sum[8] ? 8'hFF : sum[7:0];
  endfunction

  point_state_e state_q, state_d;
  scan_stage_e  stage_q, stage_d;
  logic [8:0]   timer_q, timer_d;
  logic         clear_q, clear_d;
  logic         first_q, first_d;
  logic [5:0]   words_q, words_d;
  logic [7:0]   errors_h_q, errors_h_d, errors_l_q, errors_l_d;
  logic [8:0]   bits_h_q, bits_h_d, bits_l_q, bits_l_d;
  logic [8:0]   ones_q, ones_d;
  logic [7:0]   last_errors_h_q, last_errors_h_d, last_errors_l_q, last_errors_l_d;
  logic [7:0]   last_bits_h_q, last_bits_h_d, last_bits_l_q, last_bits_l_d;
  logic [3:0]   delay_q, delay_d;
  ref_path_t    refh_q, refh_d, refl_q, refl_d;
  logic [7:0]   coarse_errors_q [16];
  logic [7:0]   coarse_errors_d [16];
  logic [3:0]   coarse_code_q, coarse_code_d;
  logic [7:0]   coarse_min_q, coarse_min_d;
  logic [6:0]   points_q, points_d;
  logic [15:0]  pass_q, pass_d;
  logic [15:0]  mask_q, mask_d;
  logic [3:0]   index_q, index_d;
  logic [4:0]   run_start_q, run_start_d, run_length_q, run_length_d;
  logic [4:0]   best_start_q, best_start_d, best_length_q, best_length_d;
  logic [7:0]   run_min_q, run_min_d, best_min_q, best_min_d;
  logic         refine_q, refine_d;
  move_e        move_q, move_d;
  logic         below_q, below_d;
  logic [6:0]   align_q, align_d;
  logic         aligned_q, aligned_d;
  logic [15:0]  step_q, step_d;
  logic         prior_clean_q, prior_clean_d;
  logic         run_new, align_known;
  logic [4:0]   upper_end, next_phase;
  logic [3:0]   moved_code;
  logic [4:0]   region_start_q, region_start_d, region_end_q, region_end_d;
  logic [7:0]   region_min_q, region_min_d;
  logic [3:0]   centre_q, centre_d;
  logic         done_q, done_d, fail_q, fail_d;
  error_cause_e cause_q, cause_d;

  // A reference point counts after SETTLE plus DRAIN, and so does the first point of each phase
  // pass, which follows a move of both references. Every other point starts with a FIFO clear, which
  // flushes the bits of the old code, so it only waits out the clear and then the checker.
  logic [8:0] settled, count_from, lock_deadline, class_bits;
  logic [5:0] count_words;

  // point results, valid while point_end is set
  logic        point_end, point_locked, point_full, ones_fair, pass_h, pass_l;
  logic [7:0]  point_errors_h, point_errors_l, point_value;
  logic [8:0]  point_bits_h, point_bits_l, point_ones, point_total;
  logic [8:0]  coarse_ceiling, error_sum;

  assign settled = 9'(settle_i) + 9'(drain_i);

  always_comb begin
    unique case (stage_q)
      ScanCoarse: count_from = 9'(FifoClearCycles);
      ScanRef:    count_from = first_q ? 9'(FifoClearCycles) : settled;
      ScanPhase:  count_from = first_q ? settled : 9'(FifoClearCycles);
      default:    count_from = 9'(FifoClearCycles);
    endcase
    class_bits  = (stage_q == ScanPhase) ? 9'(PhaseClassBits) : 9'(ClassBits);
    count_words = (stage_q == ScanPhase) ? 6'(PhaseWordsMax) : 6'(CountWordsMax);
    unique case (stage_q)
      ScanRef:   lock_deadline = 9'(FifoClearCycles + FifoRefillCycles + EntryCycles);
      ScanPhase: lock_deadline = (first_q ? settled : 9'd0) + 9'(PhaseLockCycles);
      default:   lock_deadline = 9'h1FF;
    endcase
  end

  // running sums with the word arriving now
  always_comb begin
    point_errors_h = add_saturated(errors_h_q, errors_h_i);
    point_errors_l = add_saturated(errors_l_q, errors_l_i);
    point_bits_h   = bits_h_q + 9'(bits_h_i);
    point_bits_l   = bits_l_q + 9'(bits_l_i);
    point_ones     = ones_q + 9'(ones_i);
    point_total    = point_bits_h + point_bits_l;
    point_locked   = 1'b1;
    point_end      = 1'b0;

    if (state_q == PointWait && timer_q == lock_deadline - 9'd1 && !locked_i &&
        (stage_q == ScanRef || stage_q == ScanPhase)) begin
      point_end    = 1'b1;
      point_locked = 1'b0;
    end else if (state_q == PointCount && count_valid_i) begin
      if (stage_q == ScanCoarse) begin
        point_end = (words_q == 6'(CoarseWords - 1));
      end else begin
        point_end = (point_bits_h >= class_bits && point_bits_l >= class_bits) ||
                    words_q == count_words - 6'd1;
      end
    end

    // a point counts only if 25 to 75 % of its bits are ones
    ones_fair  = ({point_ones, 2'b00} >= {2'b00, point_total}) &&
                 ({point_ones, 2'b00} <= {1'b0, point_total, 1'b0} + {2'b00, point_total});
    point_full = point_locked && point_bits_h >= class_bits && point_bits_l >= class_bits;
    pass_h     = point_full && ones_fair && point_errors_h <= pass_limit_i;
    pass_l     = point_full && ones_fair && point_errors_l <= pass_limit_i;

    // The checker's state follows the far stream once locked. While it self-synchronises, two
    // words in a row without a wrong bit make it known: a wrong bit in its history would have to
    // follow the PRBS7 recurrence for sixteen predictions to all hold.
    align_known = (stage_q == ScanCoarse) ? (prior_clean_q && errors_h_i == 4'd0 &&
                                             errors_l_i == 4'd0)
                                          : point_locked;

    // a coarse point that fails the ones rule ranks last
    error_sum   = 9'(point_errors_h) + 9'(point_errors_l);
    point_value = (!ones_fair || error_sum[8]) ? 8'hFF : error_sum[7:0];
  end

  assign coarse_ceiling = 9'(coarse_min_q) + 9'(coarse_spread_i);

  // next code of the second phase pass, 16 for none
  assign next_phase = next_code(pass_q | (16'(pass_h && pass_l) << delay_q),
                                below_q ? 5'(delay_q) + 5'd1 : 5'd0);

  // The coarse stretch stays in best_start and best_length, and the coarse run in region_end,
  // until the phase scan's search. The coarse code is the stretch's lower middle, so the part
  // above it is the longer one.
  assign upper_end  = (best_start_q + best_length_q - 5'd1 > 5'(centre_q)) ?
                      best_start_q + best_length_q - 5'd1 : region_end_q - 5'd1;
  assign moved_code = 4'(5'(centre_q) + 5'd1 + ((upper_end - 5'(centre_q) - 5'd1) >> 1));

  always_comb begin
    state_d         = state_q;
    stage_d         = stage_q;
    timer_d         = timer_q;
    clear_d         = clear_q;
    first_d         = first_q;
    words_d         = words_q;
    errors_h_d      = errors_h_q;
    errors_l_d      = errors_l_q;
    bits_h_d        = bits_h_q;
    bits_l_d        = bits_l_q;
    ones_d          = ones_q;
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
    coarse_code_d   = coarse_code_q;
    coarse_min_d    = coarse_min_q;
    points_d        = points_q;
    pass_d          = pass_q;
    mask_d          = mask_q;
    index_d         = index_q;
    run_start_d     = run_start_q;
    run_length_d    = run_length_q;
    best_start_d    = best_start_q;
    best_length_d   = best_length_q;
    run_min_d       = run_min_q;
    best_min_d      = best_min_q;
    refine_d        = refine_q;
    move_d          = move_q;
    below_d         = below_q;
    align_d         = prbs7_after(prbs7_word(align_q, alternate_i));
    aligned_d       = aligned_q;
    step_d          = step_q;
    prior_clean_d   = prior_clean_q;
    run_new         = 1'b0;
    region_start_d  = region_start_q;
    region_end_d    = region_end_q;
    region_min_d    = region_min_q;
    centre_d        = centre_q;
    done_d          = 1'b0;
    fail_d          = 1'b0;
    cause_d         = cause_q;

    // point progress
    unique case (state_q)
      PointIdle: ;
      PointWait: begin
        if (timer_q != 9'h1FF) begin
          timer_d = timer_q + 9'd1;
        end
        if (timer_q >= count_from - 9'd1) begin
          if (stage_q == ScanCentre) begin
            state_d = PointIdle;
            done_d  = 1'b1;
          end else if (locked_i || stage_q == ScanCoarse ||
                       (stage_q == ScanRef && !first_q)) begin
            state_d       = PointCount;
            prior_clean_d = 1'b0;
            words_d       = '0;
            errors_h_d    = '0;
            errors_l_d    = '0;
            bits_h_d      = '0;
            bits_l_d      = '0;
            ones_d        = '0;
          end
        end
      end
      PointCount: begin
        if (count_valid_i) begin
          prior_clean_d = errors_h_i == 4'd0 && errors_l_i == 4'd0;
          words_d       = words_q + 6'd1;
          errors_h_d    = point_errors_h;
          errors_l_d    = point_errors_l;
          bits_h_d      = point_bits_h;
          bits_l_d      = point_bits_l;
          ones_d        = point_ones;
        end
      end
      // Middle of the longest run in the mask, one code a cycle. Codes 0 and 15 are not
      // neighbours, an even run takes its lower middle and the first of equal runs wins.
      PointMask: begin
        for (int code = 0; code < 16; code++) begin
          if (stage_q != ScanCoarse) begin
            mask_d[code] = pass_q[code];
          end else if (!refine_q) begin
            mask_d[code] = 9'(coarse_errors_q[code]) <= coarse_ceiling;
          end else begin
            mask_d[code] = 5'(code) >= region_start_q && 5'(code) < region_end_q &&
                           coarse_errors_q[code] == region_min_q;
          end
        end
        index_d       = '0;
        run_length_d  = '0;
        best_length_d = '0;
        best_start_d  = '0;
        state_d       = PointSearch;
      end
      PointSearch: begin
        run_new = run_length_q == 5'd0 || step_q[index_q];
        if (mask_q[index_q]) begin
          if (run_new) begin
            run_start_d  = {1'b0, index_q};
            run_min_d    = coarse_errors_q[index_q];
            run_length_d = 5'd1;
          end else begin
            if (coarse_errors_q[index_q] < run_min_q) begin
              run_min_d = coarse_errors_q[index_q];
            end
            run_length_d = run_length_q + 5'd1;
          end
          if (run_length_d > best_length_q) begin
            best_length_d = run_length_d;
            best_start_d  = run_start_d;
            best_min_d    = run_min_d;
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
          ScanCoarse: if (!refine_q) begin
            state_d        = PointMask;
            refine_d       = 1'b1;
            region_start_d = best_start_q;
            region_end_d   = best_start_q + best_length_q;
            region_min_d   = best_min_q;
          end else begin
            coarse_code_d = centre_d;
            delay_d       = centre_d;
            if (coarse_min_q > coarse_limit_i) begin
              fail_d  = 1'b1;
              cause_d = ErrCoarseFraction;
            end else begin
              done_d = 1'b1;
            end
          end
          ScanRef: begin
            if (!refh_q.seen || !refl_q.seen) begin
              fail_d  = 1'b1;
              cause_d = ErrRefRange;
            end else begin
              refh_d.code = middle(refh_q.low, refh_q.high);
              refl_d.code = middle(refl_q.low, refl_q.high);
              done_d      = 1'b1;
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
      last_bits_h_d   = !point_locked ? 8'd0 : point_bits_h[8] ? 8'hFF : point_bits_h[7:0];
      last_bits_l_d   = !point_locked ? 8'd0 : point_bits_l[8] ? 8'hFF : point_bits_l[7:0];
      state_d         = PointWait;
      timer_d         = '0;
      clear_d         = 1'b0;
      first_d         = 1'b0;

      // This code's stream against the last code's whose state was known, in the coarse phase
      // and the first phase pass; a code whose state is not known keeps the last one running.
      if (stage_q == ScanCoarse || (stage_q == ScanPhase && !below_q)) begin
        step_d[delay_q] = align_known && aligned_q &&
                          !prbs7_even_shift(check_state_i, align_q, alternate_i);
        if (align_known) begin
          align_d   = prbs7_after(prbs7_word(check_state_i, alternate_i));
          aligned_d = 1'b1;
        end
      end

      unique case (stage_q)
        ScanCoarse: begin
          coarse_errors_d[delay_q] = point_value;
          if (point_value < coarse_min_q) begin
            coarse_min_d = point_value;
          end
          clear_d = 1'b1;
          delay_d = delay_q + 4'd1;
          if (delay_q == 4'd15) begin
            state_d = PointMask;
            delay_d = delay_q;
          end
        end

        // The entry lock is the only one of the reference scan, and without it nothing can be
        // learnt about the references.
        ScanRef: begin
          if (!point_locked) begin
            state_d = PointIdle;
            fail_d  = 1'b1;
            cause_d = ErrNoLock;
          end else if (points_q == 7'd0 && move_q == MoveNone && pass_h != pass_l &&
                       upper_end > 5'(centre_q)) begin
            move_d  = MoveAway;
            delay_d = moved_code;
            clear_d = 1'b1;
            first_d = 1'b1;
          end else if (points_q == 7'd0 && move_q == MoveAway && !(pass_h && pass_l)) begin
            move_d  = MoveBack;
            delay_d = coarse_code_q;
            clear_d = 1'b1;
            first_d = 1'b1;
          end else begin
            refh_d   = ref_path_step(refh_q, pass_h, refh_default_i);
            refl_d   = ref_path_step(refl_q, pass_l, refl_default_i);
            points_d = points_q + 7'd1;
            if ((refh_d.done && refl_d.done) || points_d == 7'(RefPointsMax)) begin
              state_d = PointFinish;
            end
          end
        end

        // every code with the reference codes raised, then those that passed with them lowered;
        // the first pass notes where the received stream steps by an odd number of bits
        ScanPhase: begin
          pass_d[delay_q] = pass_h && pass_l && (!below_q || pass_q[delay_q]);
          clear_d         = 1'b1;
          if (!below_q && delay_q != 4'd15) begin
            delay_d = delay_q + 4'd1;
          end else if (next_phase != 5'd16) begin
            delay_d = next_phase[3:0];
            if (!below_q) begin
              below_d     = 1'b1;
              first_d     = 1'b1;
              refh_d.code = margin_code(refh_q.low, refh_q.high, 1'b0);
              refl_d.code = margin_code(refl_q.low, refl_q.high, 1'b0);
            end
          end else begin
            state_d     = PointMask;
            refh_d.code = middle(refh_q.low, refh_q.high);
            refl_d.code = middle(refl_q.low, refl_q.high);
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
      first_d = 1'b1;
      unique case (stage_i)
        ScanCoarse: begin
          delay_d      = '0;
          refine_d     = 1'b0;
          aligned_d    = 1'b0;
          step_d       = '0;
          move_d       = MoveNone;
          refh_d       = ref_path_start(refh_default_i);
          refl_d       = ref_path_start(refl_default_i);
          coarse_min_d = 8'hFF;
        end
        ScanRef: begin
          refh_d   = ref_path_start(refh_default_i);
          refl_d   = ref_path_start(refl_default_i);
          points_d = '0;
        end
        ScanPhase: begin
          delay_d     = '0;
          pass_d      = '0;
          below_d     = 1'b0;
          aligned_d   = 1'b0;
          step_d      = '0;
          refh_d.code = margin_code(refh_q.low, refh_q.high, 1'b1);
          refl_d.code = margin_code(refl_q.low, refl_q.high, 1'b1);
        end
        ScanCentre: begin
          delay_d = centre_q;
        end
        default: ;
      endcase
    end

    if (abort_i) begin
      state_d = PointIdle;
      done_d  = 1'b0;
      fail_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= PointIdle;
      stage_q         <= ScanCoarse;
      timer_q         <= '0;
      clear_q         <= 1'b0;
      first_q         <= 1'b0;
      words_q         <= '0;
      errors_h_q      <= '0;
      errors_l_q      <= '0;
      bits_h_q        <= '0;
      bits_l_q        <= '0;
      ones_q          <= '0;
      last_errors_h_q <= '0;
      last_errors_l_q <= '0;
      last_bits_h_q   <= '0;
      last_bits_l_q   <= '0;
      delay_q         <= DelayDefaultReset;
      refh_q          <= ref_path_start(RefDefaultReset);
      refl_q          <= ref_path_start(RefDefaultReset);
      coarse_code_q   <= '0;
      coarse_min_q    <= '0;
      points_q        <= '0;
      pass_q          <= '0;
      mask_q          <= '0;
      index_q         <= '0;
      run_start_q     <= '0;
      run_length_q    <= '0;
      best_start_q    <= '0;
      best_length_q   <= '0;
      run_min_q       <= '0;
      best_min_q      <= '0;
      refine_q        <= 1'b0;
      move_q          <= MoveNone;
      below_q         <= 1'b0;
      align_q         <= '0;
      aligned_q       <= 1'b0;
      step_q          <= '0;
      prior_clean_q   <= 1'b0;
      region_start_q  <= '0;
      region_end_q    <= '0;
      region_min_q    <= '0;
      centre_q        <= '0;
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
      first_q         <= first_d;
      words_q         <= words_d;
      errors_h_q      <= errors_h_d;
      errors_l_q      <= errors_l_d;
      bits_h_q        <= bits_h_d;
      bits_l_q        <= bits_l_d;
      ones_q          <= ones_d;
      last_errors_h_q <= last_errors_h_d;
      last_errors_l_q <= last_errors_l_d;
      last_bits_h_q   <= last_bits_h_d;
      last_bits_l_q   <= last_bits_l_d;
      delay_q         <= delay_d;
      refh_q          <= refh_d;
      refl_q          <= refl_d;
      coarse_code_q   <= coarse_code_d;
      coarse_min_q    <= coarse_min_d;
      points_q        <= points_d;
      pass_q          <= pass_d;
      mask_q          <= mask_d;
      index_q         <= index_d;
      run_start_q     <= run_start_d;
      run_length_q    <= run_length_d;
      best_start_q    <= best_start_d;
      best_length_q   <= best_length_d;
      run_min_q       <= run_min_d;
      best_min_q      <= best_min_d;
      refine_q        <= refine_d;
      move_q          <= move_d;
      below_q         <= below_d;
      align_q         <= align_d;
      aligned_q       <= aligned_d;
      step_q          <= step_d;
      prior_clean_q   <= prior_clean_d;
      region_start_q  <= region_start_d;
      region_end_q    <= region_end_d;
      region_min_q    <= region_min_d;
      centre_q        <= centre_d;
      done_q          <= done_d;
      fail_q          <= fail_d;
      cause_q         <= cause_d;
      for (int code = 0; code < 16; code++) begin
        coarse_errors_q[code] <= coarse_errors_d[code];
      end
    end
  end

  assign refh_code_o     = refh_q.code;
  assign refl_code_o     = refl_q.code;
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
  assign ref_points_o    = points_q;
  assign refh_low_o      = refh_q.low;
  assign refh_high_o     = refh_q.high;
  assign refl_low_o      = refl_q.low;
  assign refl_high_o     = refl_q.high;
  assign phase_pass_o    = pass_q;

  always_comb begin
    unique case (stage_q)
      ScanCoarse: check_mode_o = CheckSelfSync;
      ScanRef:    check_mode_o = CheckEntry;
      default:    check_mode_o = CheckStrict;
    endcase
  end

endmodule
