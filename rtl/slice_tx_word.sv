// Transmit word source: fixed levels, PRBS7, marker and start words, scrambled user words

module slice_tx_word
  import slice_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  tx_mode_e   mode_i,
  input  logic       alternate_i,
  input  logic       load_seed_i,
  input  logic [6:0] seed_i,
  input  logic [7:0] user_word_i,
  output logic [7:0] word_o,
  output logic       toggle_o
);

  logic [6:0] lfsr_q, lfsr_d, lfsr_now, seed;
  logic [7:0] word_q, word_d, sequence_word;
  logic       toggle_q;

  // An all-zero seed would hold the line at 0, so it loads as 0x7F.
  assign seed = (seed_i == 7'd0) ? PrbsSeedReset : seed_i;

  // The seed takes effect in the cycle it is loaded. The start word preloads the scrambler,
  // so the first user word after it is scrambled from ScrambleSeed.
  always_comb begin
    lfsr_now      = load_seed_i ? seed : lfsr_q;
    sequence_word = prbs7_word(lfsr_now, alternate_i);
    lfsr_d        = lfsr_now;
    word_d        = '0;
    unique case (mode_i)
      TxZero:   word_d = 8'h00;
      TxOnes:   word_d = 8'hFF;
      TxMarker: word_d = MarkerWord;
      TxStart: begin
        word_d = StartWord;
        lfsr_d = ScrambleSeed;
      end
      TxPrbs, TxIdle: begin
        word_d = sequence_word;
        lfsr_d = prbs7_after(sequence_word);
      end
      TxUser: begin
        word_d = user_word_i ^ sequence_word;
        lfsr_d = prbs7_after(sequence_word);
      end
      default: word_d = 8'h00;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      lfsr_q   <= PrbsSeedReset;
      word_q   <= '0;
      toggle_q <= 1'b0;
    end else begin
      lfsr_q   <= lfsr_d;
      word_q   <= word_d;
      toggle_q <= ~toggle_q;
    end
  end

  assign word_o   = word_q;
  assign toggle_o = toggle_q;

endmodule
