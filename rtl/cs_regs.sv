`timescale 1ns / 1ps

module cs_regs
  import cs_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      reg_we,
  input  logic [5:0]                reg_addr,
  input  logic [31:0]               reg_wdata,
  output logic [31:0]               reg_rdata,

  input  logic [1:0]                mode,
  input  logic [1:0]                gear,
  input  logic                      locked,
  input  logic [4:0]                coarse,
  input  logic [5:0]                medium_code,
  input  logic [6:0]                fine,
  input  logic signed [PHE_W-1:0]   phe,
  input  logic signed [FE_W-1:0]    fe,
  input  logic                      range_fail_event,
  input  logic                      lock_fail_event,
  input  logic                      no_edge_event,
  input  logic                      cal_fail_event,
  input  logic                      cal_load,
  input  logic [P_REF_W-1:0]        cal_p_ref,
  input  logic [DUTY_W-1:0]         cal_duty,
  input  logic [FCW_W-1:0]          cal_cfw,
  input  logic [5:0]                cal_trim,
  input  logic [3:0]                cal_tilt,
  input  logic [STEP_W-1:0]         cal_step_low,
  input  logic [STEP_W-1:0]         cal_step_middle,
  input  logic [STEP_W-1:0]         cal_step_high,
  input  logic [2:0]                sequence_state,

  output logic                      bias_next,
  output logic                      run,
  output logic                      auto_start,
  output logic                      busy,
  output logic [1:0]                start_mode,
  output logic                      manual_preset,
  output logic                      hold_fine,
  output logic [FCW_W-1:0]          fcw,
  output logic                      hop,
  output logic                      gear_pinned,
  output logic [1:0]                gear_pin,
  output logic signed [PHE_W-1:0]   phase_offset,
  output logic [RECIP_W-1:0]        recip,
  output logic [DUTY_W-1:0]         duty,
  output logic [GAIN_W-1:0]         gain,
  output logic [5:0]                trim_next,
  output logic [3:0]                tilt_next,
  output logic [4:0]                preset_coarse,
  output logic [5:0]                preset_medium,
  output logic [6:0]                preset_fine,
  output logic [LIMIT_W-1:0]        fe_coarse_limit,
  output logic [LIMIT_W-1:0]        fe_medium_limit,
  output logic [LIMIT_W-1:0]        phe_loss_limit,
  output logic [LIMIT_W-1:0]        phe_lock_limit,
  output logic [7:0]                coarse_hold,
  output logic [7:0]                medium_hold,
  output logic [7:0]                gear_hold,
  output logic [7:0]                loss_hold,
  output logic [9:0]                status
);

  logic                 bias_en;
  logic [5:0]           trim;
  logic [3:0]           tilt;
  logic [P_REF_W-1:0]   p_ref;
  logic [STEP_W-1:0]    coarse_step;
  logic [FCW_W-1:0]     cfw;
  logic [4:0]           c_mid;
  logic [4:0]           auto_coarse;
  logic [4:0]           manual_coarse;
  logic [5:0]           manual_medium;
  logic [6:0]           manual_fine;
  logic                 range_fail;
  logic                 lock_fail;
  logic                 no_edge;
  logic                 cal_fail;
  logic                 calibrated;
  logic [STEP_W-1:0]    step_low;
  logic [STEP_W-1:0]    step_middle;
  logic [STEP_W-1:0]    step_high;
  logic                 step_update;

  logic write_ctrl;
  logic write_fcw;
  logic write_preset;
  logic write_p_ref;
  logic write_step;
  logic write_status;

  // writes take effect one cycle after the bus is sampled
  logic        write_enable;
  logic [5:0]  write_address;
  logic [31:0] write_data;

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      write_enable <= 1'b0;
      write_address <= '0;
      write_data <= '0;
    end else begin
      write_enable <= reg_we;
      write_address <= reg_addr;
      write_data <= reg_wdata;
    end
  end

  assign write_ctrl = write_enable && write_address == ADDR_CTRL;
  assign write_fcw = write_enable && write_address == ADDR_FCW;
  assign write_preset = write_enable && write_address == ADDR_PRESET;
  assign write_p_ref = write_enable && write_address == ADDR_P_REF;
  assign write_step = write_enable && write_address == ADDR_COARSE_STEP;
  assign write_status = write_enable && write_address == ADDR_STATUS;

  // preset of a new FCW: c_mid + round(FCW - CFW)
  logic signed [FCW_W+1:0] fcw_offset;
  logic signed [6:0]       preset_wide;
  logic                    fcw_in_range;
  logic                    preset_in_range;
  logic                    fcw_accepted;
  logic                    fcw_refused;
  logic                    preset_refused;

  // after calibration the held FCW gets its preset from the new CFW
  logic [FCW_W-1:0]        preset_word;
  assign preset_word = cal_load ? fcw : write_data[FCW_W-1:0];
  assign fcw_offset = $signed({2'b0, preset_word}) - $signed({2'b0, cal_load ? cal_cfw : cfw})
                      + (FCW_W+2)'(1 << (FCW_FRAC - 1));
  assign preset_wide = 7'(fcw_offset >>> FCW_FRAC) + $signed({2'b0, cal_load ? CAL_C_MID : c_mid});
  assign fcw_in_range = write_data >= 32'(FCW_MIN) && write_data <= 32'(FCW_MAX);
  assign preset_in_range = preset_wide >= 0 && preset_wide <= 7'(NC);
  assign fcw_accepted = write_fcw && fcw_in_range && (manual_preset || preset_in_range);
  assign fcw_refused = write_fcw && !fcw_accepted;
  assign preset_refused = write_preset && (write_data[4:0] > 5'(NC) || |write_data[7:5]);

  assign preset_coarse = manual_preset ? manual_coarse : auto_coarse;
  assign preset_medium = manual_preset ? manual_medium : 6'(MEDIUM_MID);
  assign preset_fine = manual_preset ? manual_fine : 7'(FINE_MID);

  // calibrated step at the preset code, between c_lo, c_mid and c_hi, with weights in 1/256
  logic [STEP_W-1:0]        step_from;
  logic [STEP_W-1:0]        step_to;
  logic [8:0]               step_weight;
  logic signed [STEP_W+9:0] step_blend;
  logic [STEP_W-1:0]        step_interpolated;

  always_comb begin
    step_from = step_low;
    step_to = step_low;
    step_weight = '0;
    if (auto_coarse >= CAL_C_HI) begin
      step_from = step_high;
      step_to = step_high;
    end else if (auto_coarse >= CAL_C_MID) begin
      step_from = step_middle;
      step_to = step_high;
      step_weight = 9'(auto_coarse - CAL_C_MID) << 6;
    end else if (auto_coarse > CAL_C_LO) begin
      step_to = step_middle;
      step_weight = auto_coarse - CAL_C_LO == 5'd1 ? 9'd85 : 9'd171;
    end
  end

  // the weights take six values, so the blend is a choice of sums of shifts (85 is 5 times 17, 171 twice 85 plus 1)
  logic signed [STEP_W+9:0] step_difference;
  logic signed [STEP_W+9:0] step_three;
  logic signed [STEP_W+9:0] step_five;
  logic signed [STEP_W+9:0] step_85;

  assign step_difference = $signed((STEP_W+10)'(step_to)) - $signed((STEP_W+10)'(step_from));
  assign step_three = (step_difference <<< 1) + step_difference;
  assign step_five = (step_difference <<< 2) + step_difference;
  assign step_85 = (step_five <<< 4) + step_five;

  always_comb begin
    case (step_weight)
      9'd64: step_blend = step_difference <<< 6;
      9'd128: step_blend = step_difference <<< 7;
      9'd192: step_blend = step_three <<< 6;
      9'd85: step_blend = step_85;
      9'd171: step_blend = (step_85 <<< 1) + step_difference;
      default: step_blend = '0;
    endcase
  end

  assign step_interpolated = step_from + STEP_W'(step_blend >>> 8);

  // bank settings, also loaded ahead into the logic's output registers
  assign bias_next = write_ctrl ? write_data[0] : bias_en;
  assign trim_next = cal_load ? cal_trim
                   : write_enable && write_address == ADDR_TRIM ? write_data[5:0] : trim;
  assign tilt_next = cal_load ? cal_tilt
                   : write_enable && write_address == ADDR_TILT ? write_data[3:0] : tilt;

  // 1/P_ref and fine codes per FCW unit, recomputed on each write
  logic [INVERSE_W-1:0] inverse;
  logic                 inverse_busy;
  logic                 gain_busy;

  localparam int INVERSE_NUMERATOR_W = INVERSE_FRAC + P_REF_FRAC + 1;
  localparam int GAIN_NUMERATOR_W = STEP_FRAC + GAIN_FRAC + 10;
  localparam logic [INVERSE_NUMERATOR_W-1:0] INVERSE_NUMERATOR = INVERSE_NUMERATOR_W'(1) << (INVERSE_FRAC + P_REF_FRAC);
  localparam logic [GAIN_NUMERATOR_W-1:0] GAIN_NUMERATOR = GAIN_NUMERATOR_W'(FINE_PER_COARSE) << (STEP_FRAC + GAIN_FRAC);

  cs_divider #(
    .NUMERATOR_W(INVERSE_NUMERATOR_W),
    .DENOMINATOR_W(P_REF_W),
    .QUOTIENT_W(INVERSE_W),
    .QUOTIENT_RESET(INVERSE_RESET)
  ) inverse_divider (
    .clk,
    .rst_n,
    .start(write_p_ref || cal_load),
    .numerator(INVERSE_NUMERATOR),
    .denominator(cal_load ? cal_p_ref : write_data[P_REF_W-1:0]),
    .busy(inverse_busy),
    .quotient(inverse)
  );

  cs_divider #(
    .NUMERATOR_W(GAIN_NUMERATOR_W),
    .DENOMINATOR_W(STEP_W),
    .QUOTIENT_W(GAIN_W),
    .QUOTIENT_RESET(GAIN_RESET)
  ) gain_divider (
    .clk,
    .rst_n,
    .start(write_step || step_update),
    .numerator(GAIN_NUMERATOR),
    .denominator(step_update ? step_interpolated : write_data[STEP_W-1:0]),
    .busy(gain_busy),
    .quotient(gain)
  );

  // 1/P = FCW / P_ref, taken from the written value so it changes with the FCW
  localparam int RECIP_SHIFT = FCW_FRAC + INVERSE_FRAC - RECIP_W;
  logic [FCW_W-1:0]               fcw_operand;
  logic [INVERSE_USED_W-1:0]      inverse_used;
  logic [FCW_W+INVERSE_USED_W-1:0] recip_product;

  assign fcw_operand = fcw_accepted ? write_data[FCW_W-1:0] : fcw;
  // with 1/P_ref saturated the product stays under the top of RECIP, so RECIP needs no saturation of its own
  assign inverse_used = inverse >= INVERSE_W'(2 ** INVERSE_USED_W) ? '1 : INVERSE_USED_W'(inverse);
  assign recip_product = (FCW_W+INVERSE_USED_W)'(fcw_operand) * (FCW_W+INVERSE_USED_W)'(inverse_used);

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      run <= 1'b0;
      auto_start <= 1'b0;
      start_mode <= MODE_COARSE;
      manual_preset <= 1'b0;
      hold_fine <= 1'b0;
      fcw <= FCW_RESET;
      hop <= 1'b0;
      gear_pinned <= 1'b0;
      gear_pin <= 2'd0;
      phase_offset <= '0;
      p_ref <= P_REF_RESET;
      coarse_step <= STEP_RESET;
      cfw <= CFW_RESET;
      c_mid <= C_MID_RESET;
      trim <= TRIM_RESET;
      tilt <= TILT_RESET;
      duty <= DUTY_RESET;
      auto_coarse <= COARSE_RESET;
      manual_coarse <= COARSE_RESET;
      manual_medium <= 6'(MEDIUM_MID);
      manual_fine <= 7'(FINE_MID);
      fe_coarse_limit <= FE_COARSE_LIMIT_RESET;
      fe_medium_limit <= FE_MEDIUM_LIMIT_RESET;
      phe_loss_limit <= PHE_LOSS_LIMIT_RESET;
      phe_lock_limit <= PHE_LOCK_LIMIT_RESET;
      coarse_hold <= COARSE_HOLD_RESET;
      medium_hold <= MEDIUM_HOLD_RESET;
      gear_hold <= GEAR_HOLD_RESET;
      loss_hold <= LOSS_HOLD_RESET;
      range_fail <= 1'b0;
      lock_fail <= 1'b0;
      no_edge <= 1'b0;
      cal_fail <= 1'b0;
      calibrated <= 1'b0;
      step_low <= STEP_RESET;
      step_middle <= STEP_RESET;
      step_high <= STEP_RESET;
      step_update <= 1'b0;
      recip <= RECIP_RESET;
    end else begin
      hop <= fcw_accepted;

      bias_en <= bias_next;
      trim <= trim_next;
      tilt <= tilt_next;
      if (write_ctrl) begin
        run <= write_data[1];
        start_mode <= write_data[3:2];
        manual_preset <= write_data[4];
        auto_start <= write_data[5];
        hold_fine <= write_data[6];
      end
      if (fcw_accepted) begin
        fcw <= write_data[FCW_W-1:0];
        auto_coarse <= 5'(preset_wide);
      end
      if (write_enable) begin
        case (write_address)
          ADDR_GEAR_HOLD: begin
            gear_pin <= write_data[1:0];
            gear_pinned <= write_data[2];
          end
          ADDR_PHASE_OFFSET: phase_offset <= write_data[PHE_W-1:0];
          ADDR_P_REF: p_ref <= write_data[P_REF_W-1:0];
          ADDR_COARSE_STEP: begin
            coarse_step <= write_data[STEP_W-1:0];
            calibrated <= 1'b0;
          end
          ADDR_STEP_LO: step_low <= write_data[STEP_W-1:0];
          ADDR_STEP_MID: step_middle <= write_data[STEP_W-1:0];
          ADDR_STEP_HI: step_high <= write_data[STEP_W-1:0];
          ADDR_CFW: cfw <= write_data[FCW_W-1:0];
          ADDR_C_MID: c_mid <= write_data[4:0];
          ADDR_DUTY: duty <= write_data[DUTY_W-1:0];
          ADDR_FE_LIMIT: begin
            fe_coarse_limit <= write_data[LIMIT_W-1:0];
            fe_medium_limit <= write_data[16+LIMIT_W-1:16];
          end
          ADDR_PHE_LIMIT: begin
            phe_loss_limit <= write_data[LIMIT_W-1:0];
            phe_lock_limit <= write_data[16+LIMIT_W-1:16];
          end
          ADDR_HOLD: begin
            coarse_hold <= write_data[7:0];
            medium_hold <= write_data[15:8];
            gear_hold <= write_data[23:16];
            loss_hold <= write_data[31:24];
          end
          default: ;
        endcase
      end
      // calibration results, and the preset of the held FCW from them
      if (cal_load) begin
        p_ref <= cal_p_ref;
        duty <= cal_duty;
        cfw <= cal_cfw;
        c_mid <= CAL_C_MID;
        step_low <= cal_step_low;
        step_middle <= cal_step_middle;
        step_high <= cal_step_high;
        auto_coarse <= 5'(preset_wide);
        calibrated <= 1'b1;
      end

      // the normaliser's step follows the preset code once calibrated
      step_update <= (cal_load || (fcw_accepted && calibrated)) && !write_step;
      if (step_update)
        coarse_step <= step_interpolated;

      if (write_preset && !preset_refused) begin
        manual_coarse <= write_data[4:0];
        manual_medium <= write_data[13:8];
        manual_fine <= write_data[22:16];
      end

      // sticky flags, cleared by writing ones
      range_fail <= range_fail_event || fcw_refused || preset_refused
                    || (range_fail && !(write_status && write_data[5]));
      lock_fail <= lock_fail_event || (lock_fail && !(write_status && write_data[6]));
      no_edge <= no_edge_event || (no_edge && !(write_status && write_data[7]));
      cal_fail <= cal_fail_event || (cal_fail && !(write_status && write_data[9]));

      recip <= RECIP_W'(recip_product >> RECIP_SHIFT);
    end
  end

  assign busy = inverse_busy || gain_busy || step_update;
  assign status = {cal_fail, busy, no_edge, lock_fail, range_fail, locked, gear, mode};

  // read back
  always_comb begin
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {25'd0, hold_fine, auto_start, manual_preset, start_mode, run, bias_en};
      ADDR_FCW: reg_rdata = 32'(fcw);
      ADDR_GEAR_HOLD: reg_rdata = {29'd0, gear_pinned, gear_pin};
      ADDR_PHASE_OFFSET: reg_rdata = 32'(phase_offset);
      ADDR_P_REF: reg_rdata = 32'(p_ref);
      ADDR_COARSE_STEP: reg_rdata = 32'(coarse_step);
      ADDR_CFW: reg_rdata = 32'(cfw);
      ADDR_C_MID: reg_rdata = 32'(c_mid);
      ADDR_TRIM: reg_rdata = 32'(trim);
      ADDR_TILT: reg_rdata = 32'(tilt);
      ADDR_DUTY: reg_rdata = 32'(duty);
      ADDR_PRESET: reg_rdata = {9'd0, manual_fine, 2'd0, manual_medium, 3'd0, manual_coarse};
      ADDR_FE_LIMIT: reg_rdata = {4'd0, fe_medium_limit, 4'd0, fe_coarse_limit};
      ADDR_PHE_LIMIT: reg_rdata = {4'd0, phe_lock_limit, 4'd0, phe_loss_limit};
      ADDR_HOLD: reg_rdata = {loss_hold, gear_hold, medium_hold, coarse_hold};
      ADDR_STATUS: reg_rdata = 32'(status);
      ADDR_WORDS: reg_rdata = {9'd0, fine, 2'd0, medium_code, 3'd0, coarse};
      ADDR_PHE: reg_rdata = 32'(phe);
      ADDR_FE: reg_rdata = 32'(fe);
      ADDR_RECIP: reg_rdata = 32'(recip);
      ADDR_GAIN: reg_rdata = 32'(gain);
      ADDR_AUTO_PRESET: reg_rdata = 32'(auto_coarse);
      ADDR_SEQUENCE: reg_rdata = 32'(sequence_state);
      ADDR_STEP_LO: reg_rdata = 32'(step_low);
      ADDR_STEP_MID: reg_rdata = 32'(step_middle);
      ADDR_STEP_HI: reg_rdata = 32'(step_high);
      default: reg_rdata = '0;
    endcase
  end

endmodule
