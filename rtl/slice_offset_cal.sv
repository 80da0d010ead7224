// Offset calibration of the four slicers by successive approximation
//
// With the node tied to the reference of the slicer kind under trim, a slicer reads 1 when its
// threshold lies below the reference and needs it raised. The N slicers and then the P slicers,
// both phases together, get six steps each: the sign, then the magnitude bits MSB first. Each
// step waits the drain and the trim's settling, so that every counted bit was decided with the
// new trim, and takes a majority of 32 decisions of each slicer (phase 0 in the odd bits of a
// word, phase 1 in the even bits). A search that ends at magnitude 31 only flags its slicer.

module slice_offset_cal
  import slice_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       abort_i,
  input  logic [7:0] drain_i,
  input  logic [1:0] polarity_i,
  input  logic       valid_i,
  input  logic [7:0] data_i,
  output logic       kind_p_o,
  output logic       done_o,
  output logic [3:0] flagged_o,
  output logic [5:0] trim_n0_o,
  output logic [5:0] trim_n1_o,
  output logic [5:0] trim_p0_o,
  output logic [5:0] trim_p1_o
);

  typedef enum logic [1:0] {
    CalIdle  = 2'd0,
    CalWait  = 2'd1,
    CalCount = 2'd2,
    CalDone  = 2'd3
  } cal_state_e;

  // One step of the search on one trim. Sign 0 raises the threshold unless the polarity bit of
  // the slicer kind is set. A slicer that reads 1 needs its threshold raised.
  function automatic logic [5:0] search_step(logic [5:0] trim, logic [2:0] step, logic reads_one,
                                             logic polarity);
    logic [5:0] next;
    logic       raise;
    next  = trim;
    raise = ~(trim[5] ^ polarity);
    if (step == 3'd0) begin
      next[5] = ~reads_one ^ polarity;
    end else if (reads_one != raise) begin
      next[3'd5 - step] = 1'b0;
    end
    if (step < 3'd5) begin
      next[3'd4 - step] = 1'b1;
    end
    return next;
  endfunction

  function automatic logic [2:0] count_ones(logic [3:0] bits);
    return {2'd0, bits[0]} + {2'd0, bits[1]} + {2'd0, bits[2]} + {2'd0, bits[3]};
  endfunction

  cal_state_e state_q, state_d;
  logic       kind_p_q, kind_p_d;
  logic [2:0] step_q, step_d;
  logic [8:0] timer_q, timer_d, wait_cycles;
  logic [2:0] words_q, words_d;
  logic [5:0] ones0_q, ones0_d, ones1_q, ones1_d;
  logic [5:0] trim_n0_q, trim_n0_d, trim_n1_q, trim_n1_d;
  logic [5:0] trim_p0_q, trim_p0_d, trim_p1_q, trim_p1_d;
  logic [3:0] flagged_q, flagged_d;
  logic [5:0] total0, total1;
  logic       polarity, reads0, reads1;
  logic [5:0] trim0, trim1, next0, next1;

  assign wait_cycles = 9'(drain_i) + 9'(CalTrimSettle);
  assign total0   = ones0_q + {3'd0, count_ones({data_i[7], data_i[5], data_i[3], data_i[1]})};
  assign total1   = ones1_q + {3'd0, count_ones({data_i[6], data_i[4], data_i[2], data_i[0]})};
  assign reads0   = total0 > 6'd16;
  assign reads1   = total1 > 6'd16;
  assign polarity = kind_p_q ? polarity_i[1] : polarity_i[0];
  assign trim0    = kind_p_q ? trim_p0_q : trim_n0_q;
  assign trim1    = kind_p_q ? trim_p1_q : trim_n1_q;
  assign next0    = search_step(trim0, step_q, reads0, polarity);
  assign next1    = search_step(trim1, step_q, reads1, polarity);

  always_comb begin
    state_d   = state_q;
    kind_p_d  = kind_p_q;
    step_d    = step_q;
    timer_d   = timer_q;
    words_d   = words_q;
    ones0_d   = ones0_q;
    ones1_d   = ones1_q;
    trim_n0_d = trim_n0_q;
    trim_n1_d = trim_n1_q;
    trim_p0_d = trim_p0_q;
    trim_p1_d = trim_p1_q;
    flagged_d = flagged_q;

    unique case (state_q)
      CalIdle: ;
      CalWait: begin
        timer_d = timer_q + 9'd1;
        if (timer_q >= wait_cycles - 9'd1) begin
          state_d = CalCount;
          words_d = '0;
          ones0_d = '0;
          ones1_d = '0;
        end
      end
      CalCount: begin
        if (valid_i) begin
          words_d = words_q + 3'd1;
          ones0_d = total0;
          ones1_d = total1;
          if (words_q == 3'(CalWords - 1)) begin
            if (kind_p_q) begin
              trim_p0_d = next0;
              trim_p1_d = next1;
            end else begin
              trim_n0_d = next0;
              trim_n1_d = next1;
            end
            timer_d = '0;
            state_d = CalWait;
            step_d  = step_q + 3'd1;
            if (step_q == 3'd5) begin
              step_d = '0;
              if (kind_p_q) begin
                state_d = CalDone;
              end else begin
                kind_p_d = 1'b1;
              end
            end
          end
        end
      end
      CalDone: begin
        state_d   = CalIdle;
        flagged_d = {trim_p1_q[4:0] == 5'd31, trim_p0_q[4:0] == 5'd31,
                     trim_n1_q[4:0] == 5'd31, trim_n0_q[4:0] == 5'd31};
      end
      default: state_d = CalIdle;
    endcase

    if (start_i) begin
      state_d   = CalWait;
      kind_p_d  = 1'b0;
      step_d    = '0;
      timer_d   = '0;
      trim_n0_d = '0;
      trim_n1_d = '0;
      trim_p0_d = '0;
      trim_p1_d = '0;
      flagged_d = '0;
    end
    if (abort_i) begin
      state_d = CalIdle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= CalIdle;
      kind_p_q  <= 1'b0;
      step_q    <= '0;
      timer_q   <= '0;
      words_q   <= '0;
      ones0_q   <= '0;
      ones1_q   <= '0;
      trim_n0_q <= '0;
      trim_n1_q <= '0;
      trim_p0_q <= '0;
      trim_p1_q <= '0;
      flagged_q <= '0;
    end else begin
      state_q   <= state_d;
      kind_p_q  <= kind_p_d;
      step_q    <= step_d;
      timer_q   <= timer_d;
      words_q   <= words_d;
      ones0_q   <= ones0_d;
      ones1_q   <= ones1_d;
      trim_n0_q <= trim_n0_d;
      trim_n1_q <= trim_n1_d;
      trim_p0_q <= trim_p0_d;
      trim_p1_q <= trim_p1_d;
      flagged_q <= flagged_d;
    end
  end

  // done follows the flags by one cycle
  logic done_q;
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      done_q <= 1'b0;
    end else begin
      done_q <= (state_q == CalDone);
    end
  end

  assign kind_p_o  = kind_p_q;
  assign done_o    = done_q;
  assign flagged_o = flagged_q;
  assign trim_n0_o = trim_n0_q;
  assign trim_n1_o = trim_n1_q;
  assign trim_p0_o = trim_p0_q;
  assign trim_p1_o = trim_p1_q;

endmodule
