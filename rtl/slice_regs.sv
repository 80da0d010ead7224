// Register block: presets, overrides and limits written by the host, results and status read

module slice_regs
  import slice_pkg::*;
(
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            we_i,
  input  logic [5:0]      addr_i,
  input  logic [7:0]      wdata_i,
  output logic [7:0]      rdata_o,

  // configuration
  output logic            hold_o,
  output logic            fast_force_o,
  output logic            fast_start_o,
  output logic [1:0]      trim_polarity_o,
  output logic [5:0]      restore_code_o,
  output logic [5:0]      refh_default_o,
  output logic [5:0]      refl_default_o,
  output logic [3:0]      delay_default_o,
  output logic [6:0]      prbs_seed_o,
  output logic [7:0]      settle_o,
  output logic [7:0]      coarse_limit_o,
  output logic [7:0]      pass_limit_o,
  output logic [7:0]      prbs_hold_o,
  output logic [7:0]      coarse_spread_o,
  output logic [7:0]      drain_o,
  output logic [6:0]      override_o,
  output logic [5:0]      refh_override_o,
  output logic [5:0]      refl_override_o,
  output logic [3:0]      delay_override_o,
  output logic [5:0]      trim_n0_override_o,
  output logic [5:0]      trim_n1_override_o,
  output logic [5:0]      trim_p0_override_o,
  output logic [5:0]      trim_p1_override_o,
  output logic [9:0][7:0] timeout_o,

  // status
  input  seq_state_e      state_i,
  input  logic            error_i,
  input  error_cause_e    cause_i,
  input  logic            done_i,
  input  logic            user_i,
  input  logic            locked_i,
  input  logic [3:0]      flagged_i,
  input  logic [5:0]      refh_code_i,
  input  logic [5:0]      refl_code_i,
  input  logic [3:0]      delay_code_i,
  input  logic [5:0]      trim_n0_i,
  input  logic [5:0]      trim_n1_i,
  input  logic [5:0]      trim_p0_i,
  input  logic [5:0]      trim_p1_i,
  input  logic [5:0]      refh_low_i,
  input  logic [5:0]      refh_high_i,
  input  logic [5:0]      refl_low_i,
  input  logic [5:0]      refl_high_i,
  input  logic [15:0]     phase_pass_i,
  input  logic [3:0]      coarse_code_i,
  input  logic [7:0]      coarse_errors_i,
  input  logic [7:0]      errors_h_i,
  input  logic [7:0]      errors_l_i,
  input  logic [7:0]      bits_h_i,
  input  logic [7:0]      bits_l_i,
  input  logic [6:0]      ref_points_i,
  input  logic            underflow_i,
  input  logic            overflow_i,
  input  logic            aligned_i,
  input  logic [2:0]      slip_i,
  input  logic            far_user_i,
  input  logic            user_ready_i
);

  logic [4:0]      control_q;
  logic [5:0]      restore_code_q, refh_default_q, refl_default_q;
  logic [3:0]      delay_default_q;
  logic [6:0]      prbs_seed_q;
  logic [7:0]      settle_q, coarse_limit_q, pass_limit_q, prbs_hold_q;
  logic [7:0]      coarse_spread_q, drain_q;
  logic [6:0]      override_q;
  logic [5:0]      refh_override_q, refl_override_q;
  logic [3:0]      delay_override_q;
  logic [5:0]      trim_n0_override_q, trim_n1_override_q, trim_p0_override_q, trim_p1_override_q;
  logic [9:0][7:0] timeout_q;
  logic [7:0]      rdata_q, rdata_d;

  // Writes
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      control_q          <= '0;
      restore_code_q     <= RestoreCodeReset;
      refh_default_q     <= RefDefaultReset;
      refl_default_q     <= RefDefaultReset;
      delay_default_q    <= DelayDefaultReset;
      prbs_seed_q        <= PrbsSeedReset;
      settle_q           <= SettleReset;
      coarse_limit_q     <= CoarseLimitReset;
      pass_limit_q       <= PassLimitReset;
      prbs_hold_q        <= PrbsHoldReset;
      coarse_spread_q    <= CoarseSpreadReset;
      drain_q            <= DrainReset;
      override_q         <= '0;
      refh_override_q    <= '0;
      refl_override_q    <= '0;
      delay_override_q   <= '0;
      trim_n0_override_q <= '0;
      trim_n1_override_q <= '0;
      trim_p0_override_q <= '0;
      trim_p1_override_q <= '0;
      timeout_q          <= TimeoutReset;
    end else if (we_i) begin
      unique case (addr_i)
        RegControl:        control_q          <= wdata_i[4:0];
        RegRestoreCode:    restore_code_q     <= wdata_i[5:0];
        RegRefhDefault:    refh_default_q     <= wdata_i[5:0];
        RegReflDefault:    refl_default_q     <= wdata_i[5:0];
        RegDelayDefault:   delay_default_q    <= wdata_i[3:0];
        RegPrbsSeed:       prbs_seed_q        <= wdata_i[6:0];
        RegSettle:         settle_q           <= wdata_i;
        RegCoarseLimit:    coarse_limit_q     <= wdata_i;
        RegPassLimit:      pass_limit_q       <= wdata_i;
        RegPrbsHold:       prbs_hold_q        <= wdata_i;
        RegCoarseSpread:   coarse_spread_q    <= wdata_i;
        RegDrain:          drain_q            <= wdata_i;
        RegOverrideEnable: override_q         <= wdata_i[6:0];
        RegRefhOverride:   refh_override_q    <= wdata_i[5:0];
        RegReflOverride:   refl_override_q    <= wdata_i[5:0];
        RegDelayOverride:  delay_override_q   <= wdata_i[3:0];
        RegTrimN0Override: trim_n0_override_q <= wdata_i[5:0];
        RegTrimN1Override: trim_n1_override_q <= wdata_i[5:0];
        RegTrimP0Override: trim_p0_override_q <= wdata_i[5:0];
        RegTrimP1Override: trim_p1_override_q <= wdata_i[5:0];
        default: begin
          if (addr_i >= RegTimeoutBase && addr_i < RegTimeoutBase + 6'd10) begin
            timeout_q[addr_i - RegTimeoutBase] <= wdata_i;
          end
        end
      endcase
    end
  end

  // Reads, one cycle after the address
  always_comb begin
    rdata_d = '0;
    unique case (addr_i)
      RegControl:        rdata_d = {3'd0, control_q};
      RegRestoreCode:    rdata_d = {2'd0, restore_code_q};
      RegRefhDefault:    rdata_d = {2'd0, refh_default_q};
      RegReflDefault:    rdata_d = {2'd0, refl_default_q};
      RegDelayDefault:   rdata_d = {4'd0, delay_default_q};
      RegPrbsSeed:       rdata_d = {1'b0, prbs_seed_q};
      RegSettle:         rdata_d = settle_q;
      RegCoarseLimit:    rdata_d = coarse_limit_q;
      RegPassLimit:      rdata_d = pass_limit_q;
      RegPrbsHold:       rdata_d = prbs_hold_q;
      RegCoarseSpread:   rdata_d = coarse_spread_q;
      RegDrain:          rdata_d = drain_q;
      RegOverrideEnable: rdata_d = {1'b0, override_q};
      RegRefhOverride:   rdata_d = {2'd0, refh_override_q};
      RegReflOverride:   rdata_d = {2'd0, refl_override_q};
      RegDelayOverride:  rdata_d = {4'd0, delay_override_q};
      RegTrimN0Override: rdata_d = {2'd0, trim_n0_override_q};
      RegTrimN1Override: rdata_d = {2'd0, trim_n1_override_q};
      RegTrimP0Override: rdata_d = {2'd0, trim_p0_override_q};
      RegTrimP1Override: rdata_d = {2'd0, trim_p1_override_q};
      RegRefhLow:        rdata_d = {2'd0, refh_low_i};
      RegRefhHigh:       rdata_d = {2'd0, refh_high_i};
      RegReflLow:        rdata_d = {2'd0, refl_low_i};
      RegReflHigh:       rdata_d = {2'd0, refl_high_i};
      RegPhasePassLow:   rdata_d = phase_pass_i[7:0];
      RegPhasePassHigh:  rdata_d = phase_pass_i[15:8];
      RegCoarseCode:     rdata_d = {4'd0, coarse_code_i};
      RegCoarseErrors:   rdata_d = coarse_errors_i;
      RegErrorsH:        rdata_d = errors_h_i;
      RegErrorsL:        rdata_d = errors_l_i;
      RegBitsH:          rdata_d = bits_h_i;
      RegBitsL:          rdata_d = bits_l_i;
      RegRefPoints:      rdata_d = {1'b0, ref_points_i};
      RegStatus:         rdata_d = {locked_i, user_i, done_i, error_i, state_i};
      RegError:          rdata_d = {flagged_i, 1'b0, cause_i};
      RegRefhCode:       rdata_d = {2'd0, refh_code_i};
      RegReflCode:       rdata_d = {2'd0, refl_code_i};
      RegDelayCode:      rdata_d = {4'd0, delay_code_i};
      RegTrimN0:         rdata_d = {2'd0, trim_n0_i};
      RegTrimN1:         rdata_d = {2'd0, trim_n1_i};
      RegTrimP0:         rdata_d = {2'd0, trim_p0_i};
      RegTrimP1:         rdata_d = {2'd0, trim_p1_i};
      RegLink:           rdata_d = {user_ready_i, far_user_i, slip_i, aligned_i, overflow_i,
                                    underflow_i};
      default: begin
        if (addr_i >= RegTimeoutBase && addr_i < RegTimeoutBase + 6'd10) begin
          rdata_d = timeout_q[addr_i - RegTimeoutBase];
        end
      end
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  assign rdata_o            = rdata_q;
  assign hold_o             = control_q[0];
  assign fast_force_o       = control_q[1];
  assign fast_start_o       = control_q[2];
  assign trim_polarity_o    = control_q[4:3];
  assign restore_code_o     = restore_code_q;
  assign refh_default_o     = refh_default_q;
  assign refl_default_o     = refl_default_q;
  assign delay_default_o    = delay_default_q;
  assign prbs_seed_o        = prbs_seed_q;
  assign settle_o           = settle_q;
  assign coarse_limit_o     = coarse_limit_q;
  assign pass_limit_o       = pass_limit_q;
  assign prbs_hold_o        = prbs_hold_q;
  assign coarse_spread_o    = coarse_spread_q;
  assign drain_o            = drain_q;
  assign override_o         = override_q;
  assign refh_override_o    = refh_override_q;
  assign refl_override_o    = refl_override_q;
  assign delay_override_o   = delay_override_q;
  assign trim_n0_override_o = trim_n0_override_q;
  assign trim_n1_override_o = trim_n1_override_q;
  assign trim_p0_override_o = trim_p0_override_q;
  assign trim_p1_override_o = trim_p1_override_q;
  assign timeout_o          = timeout_q;

endmodule
