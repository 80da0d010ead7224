// Receive word assembly on rx_clk_i and an eight-word FIFO into the word clock
//
// Every other rx_clk_i cycle two nibbles of data and own bits become one 16-bit entry. Gray write
// and read pointers cross through two-flop synchronisers. After reset and after every clear the
// reader waits until the write pointer it sees is FifoStart words ahead, which with the one to
// two words of synchroniser lag leaves the FIFO about half full, and then reads every cycle.
// Clock detect counts the advances of the synchronised write pointer, because a Gray count of
// the word strobe crosses cleanly where a toggle at the word rate would alias.

module slice_rx_fifo
  import slice_pkg::*;
(
  input  logic       rx_clk_i,
  input  logic [3:0] rx_data_i,
  input  logic [3:0] rx_own_i,
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       clear_i,
  output logic       valid_o,
  output logic [7:0] data_o,
  output logic [7:0] own_o,
  output logic       underflow_o,
  output logic       overflow_o,
  output logic [3:0] words_o
);

  function automatic logic [3:0] to_gray(logic [3:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [3:0] from_gray(logic [3:0] gray);
    logic [3:0] value;
    value[3] = gray[3];
    for (int i = 2; i >= 0; i--) begin
      value[i] = value[i + 1] ^ gray[i];
    end
    return value;
  endfunction

  // Receive clock domain

  // reset asserted at once, released on rx_clk_i
  logic rx_rst_n;
  slice_sync u_rx_reset (
    .clk_i (rx_clk_i),
    .rst_ni,
    .d_i   (1'b1),
    .q_o   (rx_rst_n)
  );

  logic clear_rx;
  slice_sync u_clear_sync (
    .clk_i  (rx_clk_i),
    .rst_ni (rx_rst_n),
    .d_i    (clear_i),
    .q_o    (clear_rx)
  );

  logic [3:0] read_gray_rx;
  logic [3:0] read_gray_q;
  slice_sync #(.Width(4)) u_read_sync (
    .clk_i  (rx_clk_i),
    .rst_ni (rx_rst_n),
    .d_i    (read_gray_q),
    .q_o    (read_gray_rx)
  );

  logic        second_q;
  logic [3:0]  data_first_q, own_first_q;
  logic [3:0]  write_q, write_gray_q;
  logic        overflow_q;
  logic [15:0] memory_q [8];
  logic [3:0]  write_next, read_rx;
  logic        write_full;

  assign write_next = write_q + 4'd1;
  assign read_rx    = from_gray(read_gray_rx);
  assign write_full = (write_q[3] != read_rx[3]) && (write_q[2:0] == read_rx[2:0]);

  always_ff @(posedge rx_clk_i or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      second_q     <= 1'b0;
      data_first_q <= '0;
      own_first_q  <= '0;
      write_q      <= '0;
      write_gray_q <= '0;
      overflow_q   <= 1'b0;
    end else begin
      if (clear_rx) begin
        second_q     <= 1'b0;
        write_q      <= '0;
        write_gray_q <= '0;
        overflow_q   <= 1'b0;
      end else begin
        second_q <= ~second_q;
        if (!second_q) begin
          data_first_q <= rx_data_i;
          own_first_q  <= rx_own_i;
        end else begin
          write_q      <= write_next;
          write_gray_q <= to_gray(write_next);
          if (write_full) begin
            overflow_q <= 1'b1;
          end
        end
      end
    end
  end

  // entry: own bits over data bits, first nibble in the low half of each
  always_ff @(posedge rx_clk_i) begin
    if (second_q && !clear_rx) begin
      memory_q[write_q[2:0]] <= {rx_own_i, own_first_q, rx_data_i, data_first_q};
    end
  end

  // Word clock domain

  typedef enum logic [1:0] {
    ReadCleared = 2'd0,
    ReadFilling = 2'd1,
    ReadRunning = 2'd2
  } read_state_e;

  logic [3:0] write_gray_sync;
  slice_sync #(.Width(4)) u_write_sync (
    .clk_i,
    .rst_ni,
    .d_i    (write_gray_q),
    .q_o    (write_gray_sync)
  );

  logic overflow_sync;
  slice_sync u_overflow_sync (
    .clk_i,
    .rst_ni,
    .d_i    (overflow_q),
    .q_o    (overflow_sync)
  );

  read_state_e read_state_q, read_state_d;
  logic [3:0]  read_q, read_d, write_seen, fill;
  logic        valid_q, valid_d, underflow_q, underflow_d;
  logic [15:0] entry_q, entry_d;

  assign write_seen = from_gray(write_gray_sync);
  assign fill       = write_seen - read_q;

  // The reader leaves the cleared state only once clear_i is low and the synchronised write
  // pointer has come back to 0, so a pointer from before the clear is never read against.
  always_comb begin
    read_state_d = read_state_q;
    read_d       = read_q;
    valid_d      = 1'b0;
    underflow_d  = underflow_q;
    entry_d      = entry_q;

    if (clear_i) begin
      read_state_d = ReadCleared;
      read_d       = '0;
      underflow_d  = 1'b0;
    end else begin
      unique case (read_state_q)
        ReadCleared: begin
          if (write_seen == 4'd0) begin
            read_state_d = ReadFilling;
          end
        end
        ReadFilling: begin
          if (fill >= 4'(FifoStart)) begin
            read_state_d = ReadRunning;
          end
        end
        ReadRunning: begin
          entry_d = memory_q[read_q[2:0]];
          valid_d = 1'b1;
          read_d  = read_q + 4'd1;
          if (fill == 4'd0) begin
            underflow_d = 1'b1;
          end
        end
        default: read_state_d = ReadCleared;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      read_state_q <= ReadCleared;
      read_q       <= '0;
      read_gray_q  <= '0;
      valid_q      <= 1'b0;
      underflow_q  <= 1'b0;
      entry_q      <= '0;
    end else begin
      read_state_q <= read_state_d;
      read_q       <= read_d;
      read_gray_q  <= to_gray(read_d);
      valid_q      <= valid_d;
      underflow_q  <= underflow_d;
      entry_q      <= entry_d;
    end
  end

  assign valid_o     = valid_q;
  assign data_o      = entry_q[7:0];
  assign own_o       = entry_q[15:8];
  assign underflow_o = underflow_q;
  assign overflow_o  = overflow_sync;
  assign words_o     = write_seen;

endmodule
