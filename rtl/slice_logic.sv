// Logic of one die of the slice
//
// The sequencer trains the link from reset: slicer offset calibration on the tied node, the
// restore and release of the node, then PRBS7 both ways for the coarse phase search, the
// reference scan and the phase scan, and finally word alignment and scrambled user data. Words
// leave through the 8:4 serialiser on tx_clk_i and arrive through the receive FIFO from rx_clk_i.
// The master_i strap picks the polynomials: die L sends x^7 + x^6 + 1 and checks x^7 + x^3 + 1,
// die R the reverse, so no reset skew can make the two dies' streams equal. Every output comes
// from a flop with an asynchronous reset, so reset alone gives each a level.

module slice_logic
  import slice_pkg::*;
(
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       master_i,

  input  logic       tx_clk_i,
  output logic [3:0] tx_data_o,

  input  logic       rx_clk_i,
  input  logic [3:0] rx_data_i,
  input  logic [3:0] rx_own_i,

  output logic       tie_h_o,
  output logic       tie_l_o,
  output logic       fast_o,
  output logic [5:0] refh_code_o,
  output logic [5:0] refl_code_o,
  output logic [3:0] delay_code_o,
  output logic [5:0] trim_n0_o,
  output logic [5:0] trim_n1_o,
  output logic [5:0] trim_p0_o,
  output logic [5:0] trim_p1_o,

  input  logic       reg_we_i,
  input  logic [5:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,

  input  logic [7:0] user_word_i,
  output logic       user_ready_o,
  output logic [7:0] user_word_o,
  output logic       user_valid_o,

  output logic       done_o,
  output logic       error_o,
  output logic [3:0] state_o
);

  // Registers
  logic            hold, fast_force, fast_start;
  logic [1:0]      trim_polarity;
  logic [5:0]      restore_code, refh_default, refl_default;
  logic [3:0]      delay_default;
  logic [6:0]      prbs_seed;
  logic [7:0]      settle, coarse_limit, pass_limit, prbs_hold, coarse_spread, drain;
  logic [6:0]      override;
  logic [5:0]      refh_override, refl_override;
  logic [3:0]      delay_override;
  logic [5:0]      trim_n0_override, trim_n1_override, trim_p0_override, trim_p1_override;
  logic [9:0][7:0] timeout;

  // Sequencer
  seq_state_e   state;
  logic         error, done, user_ready, user_data;
  error_cause_e cause;
  logic         tie_h, tie_l, fast, restore, scan_codes, load_seed;
  tx_mode_e     tx_mode;
  logic         cal_start, scan_start, align_enable, abort;
  scan_stage_e  scan_stage;

  // Receive path
  logic       rx_valid, underflow, overflow;
  logic [3:0] rx_words;
  logic [7:0] rx_data, rx_own;
  logic       locked, count_valid;
  logic [3:0] errors_h, errors_l, bits_h, bits_l, ones;
  logic [6:0] check_state;
  logic       aligned, far_user;
  logic [2:0] slip;

  // Calibration and scan
  logic         cal_kind_p, cal_done;
  logic [3:0]   cal_flagged;
  logic [5:0]   cal_trim_n0, cal_trim_n1, cal_trim_p0, cal_trim_p1;
  logic [5:0]   scan_refh, scan_refl;
  logic [3:0]   scan_delay;
  logic         fifo_clear, relock, scan_done, scan_fail;
  check_mode_e  check_mode;
  error_cause_e scan_cause;
  logic [6:0]   ref_points;
  logic [3:0]   coarse_code;
  logic [7:0]   coarse_errors, point_errors_h, point_errors_l, point_bits_h, point_bits_l;
  logic [5:0]   refh_low, refh_high, refl_low, refl_high;
  logic [15:0]  phase_pass;

  // Codes in force, before overrides
  logic [5:0] refh_code, refl_code;
  logic [3:0] delay_code;

  // Transmit
  logic [7:0] tx_word;
  logic       tx_toggle;

  slice_regs u_regs (
    .clk_i,
    .rst_ni,
    .we_i               (reg_we_i),
    .addr_i             (reg_addr_i),
    .wdata_i            (reg_wdata_i),
    .rdata_o            (reg_rdata_o),
    .hold_o             (hold),
    .fast_force_o       (fast_force),
    .fast_start_o       (fast_start),
    .trim_polarity_o    (trim_polarity),
    .restore_code_o     (restore_code),
    .refh_default_o     (refh_default),
    .refl_default_o     (refl_default),
    .delay_default_o    (delay_default),
    .prbs_seed_o        (prbs_seed),
    .settle_o           (settle),
    .coarse_limit_o     (coarse_limit),
    .pass_limit_o       (pass_limit),
    .prbs_hold_o        (prbs_hold),
    .coarse_spread_o    (coarse_spread),
    .drain_o            (drain),
    .override_o         (override),
    .refh_override_o    (refh_override),
    .refl_override_o    (refl_override),
    .delay_override_o   (delay_override),
    .trim_n0_override_o (trim_n0_override),
    .trim_n1_override_o (trim_n1_override),
    .trim_p0_override_o (trim_p0_override),
    .trim_p1_override_o (trim_p1_override),
    .timeout_o          (timeout),
    .state_i            (state),
    .error_i            (error),
    .cause_i            (cause),
    .done_i             (done),
    .user_i             (user_data),
    .locked_i           (locked),
    .flagged_i          (cal_flagged),
    .refh_code_i        (refh_code),
    .refl_code_i        (refl_code),
    .delay_code_i       (delay_code),
    .trim_n0_i          (cal_trim_n0),
    .trim_n1_i          (cal_trim_n1),
    .trim_p0_i          (cal_trim_p0),
    .trim_p1_i          (cal_trim_p1),
    .refh_low_i         (refh_low),
    .refh_high_i        (refh_high),
    .refl_low_i         (refl_low),
    .refl_high_i        (refl_high),
    .phase_pass_i       (phase_pass),
    .coarse_code_i      (coarse_code),
    .coarse_errors_i    (coarse_errors),
    .errors_h_i         (point_errors_h),
    .errors_l_i         (point_errors_l),
    .bits_h_i           (point_bits_h),
    .bits_l_i           (point_bits_l),
    .ref_points_i       (ref_points),
    .underflow_i        (underflow),
    .overflow_i         (overflow),
    .aligned_i          (aligned),
    .slip_i             (slip),
    .far_user_i         (far_user),
    .user_ready_i       (user_ready)
  );

  assign user_data = (state == StUserData);

  slice_sequencer u_sequencer (
    .clk_i,
    .rst_ni,
    .hold_i         (hold),
    .fast_force_i   (fast_force),
    .fast_start_i   (fast_start),
    .timeout_i      (timeout),
    .prbs_hold_i    (prbs_hold),
    .words_i        (rx_words),
    .cal_done_i     (cal_done),
    .cal_kind_p_i   (cal_kind_p),
    .scan_done_i    (scan_done),
    .scan_fail_i    (scan_fail),
    .scan_cause_i   (scan_cause),
    .far_user_i     (far_user),
    .state_o        (state),
    .error_o        (error),
    .cause_o        (cause),
    .done_o         (done),
    .user_ready_o   (user_ready),
    .tie_h_o        (tie_h),
    .tie_l_o        (tie_l),
    .fast_o         (fast),
    .restore_o      (restore),
    .scan_codes_o   (scan_codes),
    .tx_mode_o      (tx_mode),
    .load_seed_o    (load_seed),
    .cal_start_o    (cal_start),
    .scan_start_o   (scan_start),
    .scan_stage_o   (scan_stage),
    .align_enable_o (align_enable),
    .abort_o        (abort)
  );

  slice_offset_cal u_offset_cal (
    .clk_i,
    .rst_ni,
    .start_i    (cal_start),
    .abort_i    (abort),
    .drain_i    (drain),
    .polarity_i (trim_polarity),
    .valid_i    (rx_valid),
    .data_i     (rx_data),
    .kind_p_o   (cal_kind_p),
    .done_o     (cal_done),
    .flagged_o  (cal_flagged),
    .trim_n0_o  (cal_trim_n0),
    .trim_n1_o  (cal_trim_n1),
    .trim_p0_o  (cal_trim_p0),
    .trim_p1_o  (cal_trim_p1)
  );

  slice_margin_scan u_margin_scan (
    .clk_i,
    .rst_ni,
    .start_i         (scan_start),
    .stage_i         (scan_stage),
    .abort_i         (abort),
    .refh_default_i  (refh_default),
    .refl_default_i  (refl_default),
    .settle_i        (settle),
    .drain_i         (drain),
    .coarse_limit_i  (coarse_limit),
    .coarse_spread_i (coarse_spread),
    .pass_limit_i    (pass_limit),
    .locked_i        (locked),
    .count_valid_i   (count_valid),
    .errors_h_i      (errors_h),
    .errors_l_i      (errors_l),
    .bits_h_i        (bits_h),
    .bits_l_i        (bits_l),
    .ones_i          (ones),
    .check_state_i   (check_state),
    .alternate_i     (master_i),
    .refh_code_o     (scan_refh),
    .refl_code_o     (scan_refl),
    .delay_code_o    (scan_delay),
    .fifo_clear_o    (fifo_clear),
    .relock_o        (relock),
    .check_mode_o    (check_mode),
    .done_o          (scan_done),
    .fail_o          (scan_fail),
    .cause_o         (scan_cause),
    .coarse_code_o   (coarse_code),
    .coarse_errors_o (coarse_errors),
    .errors_h_o      (point_errors_h),
    .errors_l_o      (point_errors_l),
    .bits_h_o        (point_bits_h),
    .bits_l_o        (point_bits_l),
    .ref_points_o    (ref_points),
    .refh_low_o      (refh_low),
    .refh_high_o     (refh_high),
    .refl_low_o      (refl_low),
    .refl_high_o     (refl_high),
    .phase_pass_o    (phase_pass)
  );

  // Receive path
  slice_rx_fifo u_rx_fifo (
    .rx_clk_i,
    .rx_data_i,
    .rx_own_i,
    .clk_i,
    .rst_ni,
    .clear_i     (fifo_clear),
    .valid_o     (rx_valid),
    .data_o      (rx_data),
    .own_o       (rx_own),
    .underflow_o (underflow),
    .overflow_o  (overflow),
    .words_o     (rx_words)
  );

  slice_prbs_checker u_checker (
    .clk_i,
    .rst_ni,
    .mode_i        (check_mode),
    .alternate_i   (master_i),
    .relock_i      (relock),
    .valid_i       (rx_valid),
    .data_i        (rx_data),
    .own_i         (rx_own),
    .locked_o      (locked),
    .count_valid_o (count_valid),
    .errors_h_o    (errors_h),
    .errors_l_o    (errors_l),
    .bits_h_o      (bits_h),
    .bits_l_o      (bits_l),
    .ones_o        (ones),
    .state_o       (check_state)
  );

  slice_word_align u_word_align (
    .clk_i,
    .rst_ni,
    .enable_i     (align_enable),
    .alternate_i  (master_i),
    .valid_i      (rx_valid),
    .data_i       (rx_data),
    .aligned_o    (aligned),
    .user_o       (far_user),
    .slip_o       (slip),
    .user_word_o,
    .user_valid_o
  );

  // Transmit path
  slice_tx_word u_tx_word (
    .clk_i,
    .rst_ni,
    .mode_i      (tx_mode),
    .alternate_i (~master_i),
    .load_seed_i (load_seed),
    .seed_i      (prbs_seed),
    .user_word_i,
    .word_o      (tx_word),
    .toggle_o    (tx_toggle)
  );

  // rst_ni is released just after a clk_i edge, which is also a tx_clk_i edge, so the transmit
  // flops see the release a whole tx_clk_i period before their next edge.
  slice_serializer u_serializer (
    .tx_clk_i,
    .rst_ni,
    .word_i    (tx_word),
    .toggle_i  (tx_toggle),
    .tx_data_o
  );

  // Codes in force
  always_comb begin
    refh_code  = scan_codes ? scan_refh : refh_default;
    refl_code  = restore ? restore_code : (scan_codes ? scan_refl : refl_default);
    delay_code = scan_codes ? scan_delay : delay_default;
  end

  // Analog controls, registered with their reset levels
  logic       tie_h_q, tie_l_q, fast_q;
  logic [5:0] refh_q, refl_q;
  logic [3:0] delay_q;
  logic [5:0] trim_n0_q, trim_n1_q, trim_p0_q, trim_p1_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tie_h_q   <= 1'b0;
      tie_l_q   <= 1'b1;
      fast_q    <= 1'b0;
      refh_q    <= RefDefaultReset;
      refl_q    <= RestoreCodeReset;
      delay_q   <= DelayDefaultReset;
      trim_n0_q <= '0;
      trim_n1_q <= '0;
      trim_p0_q <= '0;
      trim_p1_q <= '0;
    end else begin
      tie_h_q   <= tie_h;
      tie_l_q   <= tie_l;
      fast_q    <= fast;
      refh_q    <= override[0] ? refh_override : refh_code;
      refl_q    <= override[1] ? refl_override : refl_code;
      delay_q   <= override[2] ? delay_override : delay_code;
      trim_n0_q <= override[3] ? trim_n0_override : cal_trim_n0;
      trim_n1_q <= override[4] ? trim_n1_override : cal_trim_n1;
      trim_p0_q <= override[5] ? trim_p0_override : cal_trim_p0;
      trim_p1_q <= override[6] ? trim_p1_override : cal_trim_p1;
    end
  end

  assign tie_h_o      = tie_h_q;
  assign tie_l_o      = tie_l_q;
  assign fast_o       = fast_q;
  assign refh_code_o  = refh_q;
  assign refl_code_o  = refl_q;
  assign delay_code_o = delay_q;
  assign trim_n0_o    = trim_n0_q;
  assign trim_n1_o    = trim_n1_q;
  assign trim_p0_o    = trim_p0_q;
  assign trim_p1_o    = trim_p1_q;
  assign user_ready_o = user_ready;
  assign done_o       = done;
  assign error_o      = error;
  assign state_o      = state;

endmodule
