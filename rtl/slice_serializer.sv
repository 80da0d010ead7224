// 8:4 serialiser on the transmit clock

module slice_serializer (
  input  logic       tx_clk_i,
  input  logic       rst_ni,
  input  logic [7:0] word_i,
  input  logic       toggle_i,
  output logic [3:0] tx_data_o
);

  // word_i and toggle_i come from clk_i flops. clk_i is tx_clk_i divided by two, so they change
  // just after a tx_clk_i edge and are taken a full tx_clk_i period later. A toggle that differs
  // from the one seen last marks a new word, whose bits 0..3 go first.
  logic       toggle_seen_q;
  logic [3:0] data_q;

  always_ff @(posedge tx_clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_seen_q <= 1'b0;
      data_q        <= '0;
    end else begin
      toggle_seen_q <= toggle_i;
      data_q        <= (toggle_i != toggle_seen_q) ? word_i[3:0] : word_i[7:4];
    end
  end

  assign tx_data_o = data_q;

endmodule
