// Prints the offset calibration's search step for every trim, step, decision and polarity
module offset_search_tb;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [5:0] trim_n0, trim_n1, trim_p0, trim_p1;
  logic       kind_p, done;
  logic [3:0] flagged;

  slice_offset_cal dut (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .start_i   (1'b0),
    .abort_i   (1'b0),
    .drain_i   (8'd0),
    .polarity_i(2'b00),
    .valid_i   (1'b0),
    .data_i    (8'd0),
    .kind_p_o  (kind_p),
    .done_o    (done),
    .flagged_o (flagged),
    .trim_n0_o (trim_n0),
    .trim_n1_o (trim_n1),
    .trim_p0_o (trim_p0),
    .trim_p1_o (trim_p1)
  );

  initial begin
    for (int trim = 0; trim < 64; trim++)
      for (int step = 0; step < 6; step++)
        for (int reads = 0; reads < 2; reads++)
          for (int polarity = 0; polarity < 2; polarity++)
            $display("%0d %0d %0d %0d %0d", trim, step, reads, polarity,
                     dut.search_step(6'(trim), 3'(step), 1'(reads), 1'(polarity)));
    $finish;
  end
endmodule
