// PRBS7 checker, self-synchronising until lock and free-running after it
//
// Until lock each bit is predicted from the seven received bits before it. A clean word starts a
// trial of VerifyWords free-running words, which a history spoilt by a received error would fail,
// and the checker locks if the trial holds at most VerifyErrors wrong bits. Once locked every
// wrong bit is counted once and charged to the reference of its own-bit class (own bit 1 RefH,
// own bit 0 RefL), and a relock starts over.

module slice_prbs_checker
  import slice_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       relock_i,
  input  logic       valid_i,
  input  logic [7:0] data_i,
  input  logic [7:0] own_i,
  output logic       locked_o,
  output logic       count_valid_o,
  output logic [3:0] errors_h_o,
  output logic [3:0] errors_l_o,
  output logic [3:0] bits_h_o,
  output logic [3:0] bits_l_o
);

  typedef enum logic [1:0] {
    CheckLoad   = 2'd0,
    CheckSync   = 2'd1,
    CheckVerify = 2'd2,
    CheckLocked = 2'd3
  } check_state_e;

  check_state_e state_q, state_d;
  logic [6:0]   history_q, history_d;
  logic [1:0]   trial_words_q, trial_words_d;
  logic [4:0]   trial_errors_q, trial_errors_d;
  logic         count_valid_q, count_valid_d;
  logic [3:0]   errors_h_q, errors_h_d, errors_l_q, errors_l_d;
  logic [3:0]   bits_h_q, bits_h_d, bits_l_q, bits_l_d;
  logic [7:0]   wrong;
  logic [3:0]   wrong_count;
  logic         free_running;

  assign free_running = (state_q == CheckVerify) || (state_q == CheckLocked);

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
    wrong          = '0;
    wrong_count    = '0;

    // predict each bit of the word
    for (int i = 0; i < 8; i++) begin
      wrong[i]    = data_i[i] ^ history_d[6] ^ history_d[5];
      wrong_count = wrong_count + {3'd0, wrong[i]};
      history_d   = {history_d[5:0], free_running ? history_d[6] ^ history_d[5] : data_i[i]};
    end
    if (!valid_i) begin
      history_d = history_q;
    end

    if (relock_i) begin
      state_d = CheckLoad;
    end else if (valid_i) begin
      unique case (state_q)
        CheckLoad: state_d = CheckSync;
        CheckSync: begin
          if (wrong_count == 4'd0) begin
            state_d        = CheckVerify;
            trial_words_d  = '0;
            trial_errors_d = '0;
          end
        end
        CheckVerify: begin
          trial_words_d  = trial_words_q + 2'd1;
          trial_errors_d = trial_errors_q + {1'b0, wrong_count};
          if (trial_words_q == 2'(VerifyWords - 1)) begin
            if (trial_errors_d <= 5'(VerifyErrors)) begin
              state_d = CheckLocked;
            end else begin
              state_d = CheckLoad;
            end
          end
        end
        CheckLocked: begin
          count_valid_d = 1'b1;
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
    end
  end

  assign locked_o      = (state_q == CheckLocked);
  assign count_valid_o = count_valid_q;
  assign errors_h_o    = errors_h_q;
  assign errors_l_o    = errors_l_q;
  assign bits_h_o      = bits_h_q;
  assign bits_l_o      = bits_l_q;

endmodule
