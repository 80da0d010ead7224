// Reset of slice_logic with every input unknown

`timescale 1ns / 1ps

module reset_tb;

  logic       clk, rst_n, master, tx_clk, rx_clk;
  logic [3:0] rx_data, rx_own;
  logic       reg_we;
  logic [5:0] reg_addr;
  logic [7:0] reg_wdata, user_in;

  logic [3:0] tx_data, delay, state;
  logic       tie_h, tie_l, fast, user_ready, user_valid, done, error;
  logic [5:0] refh, refl, trim_n0, trim_n1, trim_p0, trim_p1;
  logic [7:0] reg_rdata, user_out;

  slice_logic u_logic (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .master_i     (master),
    .tx_clk_i     (tx_clk),
    .tx_data_o    (tx_data),
    .rx_clk_i     (rx_clk),
    .rx_data_i    (rx_data),
    .rx_own_i     (rx_own),
    .tie_h_o      (tie_h),
    .tie_l_o      (tie_l),
    .fast_o       (fast),
    .refh_code_o  (refh),
    .refl_code_o  (refl),
    .delay_code_o (delay),
    .trim_n0_o    (trim_n0),
    .trim_n1_o    (trim_n1),
    .trim_p0_o    (trim_p0),
    .trim_p1_o    (trim_p1),
    .reg_we_i     (reg_we),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_rdata_o  (reg_rdata),
    .user_word_i  (user_in),
    .user_ready_o (user_ready),
    .user_word_o  (user_out),
    .user_valid_o (user_valid),
    .done_o       (done),
    .error_o      (error),
    .state_o      (state)
  );

  localparam int OutputBits = 71;

  logic [OutputBits-1:0] outputs, unknown;
  int checks;

  assign outputs = {tx_data, tie_h, tie_l, fast, refh, refl, delay, trim_n0, trim_n1, trim_p0,
                    trim_p1, reg_rdata, user_ready, user_out, user_valid, done, error, state};

  // port of each bit of outputs, from bit 0 up
  string names [18] = '{"state_o", "error_o", "done_o", "user_valid_o", "user_word_o",
                        "user_ready_o", "reg_rdata_o", "trim_p1_o", "trim_p0_o", "trim_n1_o",
                        "trim_n0_o", "delay_code_o", "refl_code_o", "refh_code_o", "fast_o",
                        "tie_l_o", "tie_h_o", "tx_data_o"};
  int widths [18] = '{4, 1, 1, 1, 8, 1, 8, 6, 6, 6, 6, 4, 6, 6, 1, 1, 1, 4};

  // An output bit counts once in reset_unknowns if it is X or Z at any check.
  task automatic check(input string when);
    int port, base;
    checks++;
    for (int i = 0; i < OutputBits; i++) begin
      if ($isunknown(outputs[i]) && !unknown[i]) begin
        unknown[i] = 1'b1;
        port = 0;
        base = 0;
        while (i >= base + widths[port]) begin
          base += widths[port];
          port++;
        end
        $display("unknown %s[%0d] %s", names[port], i - base, when);
      end
    end
  endtask

  bit running;
  int unknown_count;

  // tx_clk_i and clk_i rise together, clk_i at half the rate; rx_clk_i at another phase
  initial begin
    wait (running);
    forever begin
      tx_clk = 1'b1;
      clk    = ~clk;
      #2.0 tx_clk = 1'b0;
      #2.0;
    end
  end

  initial begin
    wait (running);
    #1.3;
    forever begin
      rx_clk = 1'b1;
      #2.0 rx_clk = 1'b0;
      #2.0;
    end
  end

  initial begin
    unknown = '0;
    checks  = 0;
    running = 1'b0;

    // everything unknown, then reset with no clock edge, then the clocks held and running
    {clk, tx_clk, rx_clk, rst_n} = 4'bxxxx;
    {master, rx_data, rx_own, reg_we, reg_addr, reg_wdata, user_in} = 'x;
    #1 rst_n = 1'b0;
    #1 check("after reset with no clock edge");

    #5 {clk, tx_clk, rx_clk} = 3'b000;
    #5 check("with the clocks stopped low");
    #5 {clk, tx_clk, rx_clk} = 3'b111;
    #5 check("with the clocks stopped high");
    #5 {clk, tx_clk, rx_clk} = 3'bxxx;
    #5 check("with the clocks unknown");

    // clocks running under reset
    {clk, tx_clk, rx_clk} = 3'b000;
    running = 1'b1;
    repeat (20) begin
      @(negedge clk);
      check("with the clocks running in reset");
    end

    // Release after a clk_i edge with the register port idle and every other input unknown. We
    // stop after 90 cycles, inside clock detect, because calibration would read the unknown data.
    @(posedge clk);
    reg_we   = 1'b0;
    reg_addr = 6'd0;
    #0.5 rst_n = 1'b1;
    repeat (90) begin
      @(negedge clk);
      check("after the release with unknown data inputs");
    end

    unknown_count = 0;
    for (int i = 0; i < OutputBits; i++) begin
      unknown_count += unknown[i];
    end
    if (checks < 100) begin
      $display("only %0d checks ran", checks);
      $fatal(1);
    end
    $display("reset_unknowns = %0d", unknown_count);
    $finish;
  end

endmodule
