// PRBS7 checker on the far die's polynomial
//
// Each bit is predicted from the seven bits before it: received bits while the checker
// self-synchronises, its own predictions once it runs free. The coarse phase compares
// self-synchronised and never locks. To lock, a seed of seven received bits (never all zero)
// starts a free-running trial, which the reference scan's entry passes at up to 24 wrong bits in
// 64 and the phase scan only after a clean word and at up to 2 wrong bits in 16. Once locked every
// wrong bit is counted once and charged to the reference of its own-bit class (own bit 1 RefH,
// own bit 0 RefL), and a relock starts over. The state of the last seven bits goes out: once
// locked it follows the far die's stream, right or wrong bits alike.

module slice_prbs_checker
  import slice_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  check_mode_e mode_i,
  input  logic        alternate_i,
  input  logic        relock_i,
  input  logic        valid_i,
  input  logic [7:0]  data_i,
  input  logic [7:0]  own_i,
  output logic        locked_o,
  output logic        count_valid_o,
  output logic [3:0]  errors_h_o,
  output logic [3:0]  errors_l_o,
  output logic [3:0]  bits_h_o,
  output logic [3:0]  bits_l_o,
  output logic [3:0]  ones_o,
  output logic [6:0]  state_o
);

  typedef enum logic [2:0] {
    CheckLoad    = 3'd0,
    CheckCompare = 3'd1,
    CheckSync    = 3'd2,
    CheckTrial   = 3'd3,
    CheckLocked  = 3'd4
  } check_state_e;

  check_state_e state_q, state_d;
  logic [6:0]   history_q, history_d;
  logic [3:0]   trial_words_q, trial_words_d;
  logic [6:0]   trial_errors_q, trial_errors_d;
  logic         count_valid_q, count_valid_d;
  logic [3:0]   errors_h_q, errors_h_d, errors_l_q, errors_l_d;
  logic [3:0]   bits_h_q, bits_h_d, bits_l_q, bits_l_d;
  logic [3:0]   ones_q, ones_d;
  logic [7:0]   wrong;
  logic [3:0]   wrong_count, ones;
  logic         free_running, predicted;
  logic [3:0]   trial_length;
  logic [6:0]   trial_limit;

  assign free_running = (state_q == CheckTrial) || (state_q == CheckLocked);
  assign trial_length = (mode_i == CheckEntry) ? 4'(EntryWords) : 4'(VerifyWords);
  assign trial_limit  = (mode_i == CheckEntry) ? 7'(EntryErrors) : 7'(VerifyErrors);

  always_comb begin
    state_d        = state_q;
    history_d      = history_q;
    trial_words_d  = trial_words_q;
    trial_errors_d = trial_errors_q;
    count_valid_d  = 1'b0;
    errors_h_d     = '0;
    errors_l_d     = '0;
    bits_h_d       = '0;
    bits_l_d       = '0;
    ones_d         = '0;
    wrong          = '0;
    wrong_count    = '0;
    ones           = '0;

    // predict each bit of the word
    for (int i = 0; i < 8; i++) begin
      predicted   = prbs7_bit(history_d, alternate_i);
      wrong[i]    = data_i[i] ^ predicted;
      wrong_count = wrong_count + {3'd0, wrong[i]};
      ones        = ones + {3'd0, data_i[i]};
      history_d   = {history_d[5:0], free_running ? predicted : data_i[i]};
    end
    if (!valid_i) begin
      history_d = history_q;
    end

    if (relock_i) begin
      state_d = CheckLoad;
    end else if (valid_i) begin
      unique case (state_q)
        CheckLoad: begin
          if (mode_i == CheckSelfSync) begin
            state_d = CheckCompare;
          end else begin
            state_d = CheckSync;
          end
        end
        CheckSync: begin
          if (history_d != 7'd0 && (mode_i == CheckEntry || wrong_count == 4'd0)) begin
            state_d        = CheckTrial;
            trial_words_d  = '0;
            trial_errors_d = '0;
          end
        end
        CheckTrial: begin
          trial_words_d  = trial_words_q + 4'd1;
          trial_errors_d = trial_errors_q + {3'd0, wrong_count};
          if (trial_words_d == trial_length) begin
            if (trial_errors_d <= trial_limit) begin
              state_d = CheckLocked;
            end else if (mode_i == CheckEntry) begin
              state_d = CheckSync;
            end else begin
              state_d = CheckLoad;
            end
          end
        end
        CheckCompare, CheckLocked: begin
          count_valid_d = 1'b1;
          ones_d        = ones;
          for (int i = 0; i < 8; i++) begin
            if (own_i[i]) begin
              bits_h_d   = bits_h_d + 4'd1;
              errors_h_d = errors_h_d + {3'd0, wrong[i]};
            end else begin
              bits_l_d   = bits_l_d + 4'd1;
              errors_l_d = errors_l_d + {3'd0, wrong[i]};
            end
          end
        end
        default: state_d = CheckLoad;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= CheckLoad;
      history_q      <= '0;
      trial_words_q  <= '0;
      trial_errors_q <= '0;
      count_valid_q  <= 1'b0;
      errors_h_q     <= '0;
      errors_l_q     <= '0;
      bits_h_q       <= '0;
      bits_l_q       <= '0;
      ones_q         <= '0;
    end else begin
      state_q        <= state_d;
      history_q      <= history_d;
      trial_words_q  <= trial_words_d;
      trial_errors_q <= trial_errors_d;
      count_valid_q  <= count_valid_d;
      errors_h_q     <= errors_h_d;
      errors_l_q     <= errors_l_d;
      bits_h_q       <= bits_h_d;
      bits_l_q       <= bits_l_d;
      ones_q         <= ones_d;
    end
  end

  assign locked_o      = (state_q == CheckLocked);
  assign count_valid_o = count_valid_q;
  assign errors_h_o    = errors_h_q;
  assign errors_l_o    = errors_l_q;
  assign bits_h_o      = bits_h_q;
  assign bits_l_o      = bits_l_q;
  assign ones_o        = ones_q;
  assign state_o       = history_q;

endmodule
