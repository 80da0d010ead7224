// Word alignment on the marker word and descrambling of user words
//
// Received words start at an arbitrary bit, so we look for the marker in all eight windows of
// the last two words at once. The same slip seen in MarkerMatches words in a row is kept, the
// start word at that slip ends the markers, and every word after it is descrambled with the far
// die's PRBS7 polynomial from ScrambleSeed. A window that is neither word sends us back to the
// search.

module slice_word_align
  import slice_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       alternate_i,
  input  logic       valid_i,
  input  logic [7:0] data_i,
  output logic       aligned_o,
  output logic       user_o,
  output logic [2:0] slip_o,
  output logic [7:0] user_word_o,
  output logic       user_valid_o
);

  typedef enum logic [1:0] {
    AlignSearch = 2'd0,
    AlignLocked = 2'd1,
    AlignUser   = 2'd2
  } align_state_e;

  align_state_e state_q, state_d;
  logic [7:0]   previous_q, previous_d;
  logic [2:0]   slip_q, slip_d, found_slip;
  logic [2:0]   matches_q, matches_d;
  logic [6:0]   lfsr_q, lfsr_d;
  logic [7:0]   user_word_q, user_word_d;
  logic         user_valid_q, user_valid_d;
  logic         found;
  logic [7:0]   window;

  // lowest slip whose window holds the marker
  always_comb begin
    found      = 1'b0;
    found_slip = '0;
    for (int slip = 7; slip >= 0; slip--) begin
      if (8'({data_i, previous_q} >> slip) == MarkerWord) begin
        found      = 1'b1;
        found_slip = 3'(slip);
      end
    end
  end

  assign window = 8'({data_i, previous_q} >> slip_q);

  always_comb begin
    state_d      = state_q;
    previous_d   = previous_q;
    slip_d       = slip_q;
    matches_d    = matches_q;
    lfsr_d       = lfsr_q;
    user_word_d  = user_word_q;
    user_valid_d = 1'b0;

    if (valid_i) begin
      previous_d = data_i;
    end

    if (valid_i && enable_i) begin
      unique case (state_q)
        AlignSearch: begin
          if (!found) begin
            matches_d = '0;
          end else if (matches_q != 3'd0 && found_slip == slip_q) begin
            matches_d = matches_q + 3'd1;
            if (matches_d == 3'(MarkerMatches)) begin
              state_d = AlignLocked;
            end
          end else begin
            slip_d    = found_slip;
            matches_d = 3'd1;
          end
        end
        AlignLocked: begin
          if (window == StartWord) begin
            state_d = AlignUser;
            lfsr_d  = ScrambleSeed;
          end else if (window != MarkerWord) begin
            state_d   = AlignSearch;
            matches_d = '0;
          end
        end
        AlignUser: begin
          user_word_d  = window ^ prbs7_word(lfsr_q, alternate_i);
          user_valid_d = 1'b1;
          lfsr_d       = prbs7_after(prbs7_word(lfsr_q, alternate_i));
        end
        default: state_d = AlignSearch;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= AlignSearch;
      previous_q   <= '0;
      slip_q       <= '0;
      matches_q    <= '0;
      lfsr_q       <= ScrambleSeed;
      user_word_q  <= '0;
      user_valid_q <= 1'b0;
    end else begin
      state_q      <= state_d;
      previous_q   <= previous_d;
      slip_q       <= slip_d;
      matches_q    <= matches_d;
      lfsr_q       <= lfsr_d;
      user_word_q  <= user_word_d;
      user_valid_q <= user_valid_d;
    end
  end

  assign aligned_o    = (state_q != AlignSearch);
  assign user_o       = (state_q == AlignUser);
  assign slip_o       = slip_q;
  assign user_word_o  = user_word_q;
  assign user_valid_o = user_valid_q;

endmodule
