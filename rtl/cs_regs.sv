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

  // the shared serial unit, lent to calibration on request
  input  logic                      cal_request,
  input  logic                      cal_divide,
  input  logic [23:0]               cal_a,
  input  logic [23:0]               cal_b,
  input  logic [23:0]               cal_c,
  output logic                      cal_taken,
  output logic                      cal_answer,
  output logic [47:0]               serial_product,
  output logic [DUTY_W-1:0]         cal_quotient,

  // the shared multiplier forms 1/P in the cycle of an FCW write
  output logic                      gain_request,
  output logic [PRODUCT_X_W-1:0]    operand_x,
  output logic [PRODUCT_G_W-1:0]    operand_g,
  input  logic [PRODUCT_X_W+PRODUCT_G_W-1:0] product,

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

  logic write_ctrl;
  logic write_fcw;
  logic write_preset;
  logic write_status;

  // writes take effect one cycle after the bus is sampled
  logic        write_enable;
  logic [5:0]  write_address;
  logic [31:0] write_data;

  always_ff @(posedge clk or negedge rst_n) begin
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

  // gain at the preset code, between the gains at c_lo, c_mid and c_hi, with weights in 1/256
  logic [GAIN_W-1:0]        gain_low;
  logic [GAIN_W-1:0]        gain_middle;
  logic [GAIN_W-1:0]        gain_high;
  logic [4:0]               blend_code;
  logic [GAIN_W-1:0]        blend_from;
  logic [GAIN_W-1:0]        blend_to;
  logic [8:0]               blend_weight;
  logic signed [GAIN_W+9:0] blend;
  logic [GAIN_W-1:0]        gain_interpolated;

  assign blend_code = fcw_accepted ? 5'(preset_wide) : auto_coarse;

  always_comb begin
    blend_from = gain_low;
    blend_to = gain_low;
    blend_weight = '0;
    if (blend_code >= CAL_C_HI) begin
      blend_from = gain_high;
      blend_to = gain_high;
    end else if (blend_code >= CAL_C_MID) begin
      blend_from = gain_middle;
      blend_to = gain_high;
      blend_weight = 9'(blend_code - CAL_C_MID) << 6;
    end else if (blend_code > CAL_C_LO) begin
      blend_to = gain_middle;
      blend_weight = blend_code - CAL_C_LO == 5'd1 ? 9'd85 : 9'd171;
    end
  end

  // the weights take six values, so the blend is a choice of sums of shifts (85 is 5 times 17, 171 twice 85 plus 1)
  logic signed [GAIN_W+9:0] blend_difference;
  logic signed [GAIN_W+9:0] blend_three;
  logic signed [GAIN_W+9:0] blend_five;
  logic signed [GAIN_W+9:0] blend_85;

  assign blend_difference = $signed((GAIN_W+10)'(blend_to)) - $signed((GAIN_W+10)'(blend_from));
  assign blend_three = (blend_difference <<< 1) + blend_difference;
  assign blend_five = (blend_difference <<< 2) + blend_difference;
  assign blend_85 = (blend_five <<< 4) + blend_five;

  always_comb begin
    case (blend_weight)
      9'd64: blend = blend_difference <<< 6;
      9'd128: blend = blend_difference <<< 7;
      9'd192: blend = blend_three <<< 6;
      9'd85: blend = blend_85;
      9'd171: blend = (blend_85 <<< 1) + blend_difference;
      default: blend = '0;
    endcase
  end

  assign gain_interpolated = blend_from + GAIN_W'(blend >>> 8);

  // bank settings, also loaded ahead into the logic's output registers
  assign bias_next = write_ctrl ? write_data[0] : bias_en;
  assign trim_next = cal_load ? cal_trim
                   : write_enable && write_address == ADDR_TRIM ? write_data[5:0] : trim;
  assign tilt_next = cal_load ? cal_tilt
                   : write_enable && write_address == ADDR_TILT ? write_data[3:0] : tilt;

  // 1/P_ref, 1/P and the gains on the shared serial unit, one job at a time, calibration first
  typedef enum logic [2:0] {JOB_NONE, JOB_INVERSE, JOB_RECIP, JOB_GAIN, JOB_LOW, JOB_MIDDLE, JOB_HIGH, JOB_CAL} job_t;

  localparam logic [23:0] INVERSE_HIGH = 24'(1 << (INVERSE_FRAC + P_REF_FRAC - 24));
  localparam logic [23:0] GAIN_HIGH = 24'((64'(FINE_PER_COARSE) << (STEP_FRAC + GAIN_FRAC)) >> 24);
  localparam int RECIP_SHIFT = FCW_FRAC - 3 + INVERSE_FRAC - 2 - RECIP_W;

  logic [INVERSE_W-1:0] inverse;
  logic                 inverse_pending;
  logic                 recip_pending;
  logic                 gain_pending;
  logic                 low_pending;
  logic                 middle_pending;
  logic                 high_pending;
  logic                 blend_pending;
  logic                 recip_stale;
  job_t                 job;
  job_t                 job_next;
  logic                 serial_start;
  logic                 serial_divide;
  logic [23:0]          serial_a;
  logic [23:0]          serial_b;
  logic [23:0]          serial_c;
  logic                 serial_busy;
  logic                 serial_done;
  logic [23:0]          serial_quotient;

  logic [INVERSE_USED_W-1:0] inverse_used;
  assign inverse_used = inverse >= INVERSE_W'(2 ** INVERSE_USED_W) ? '1 : INVERSE_USED_W'(inverse);

  always_comb begin
    job_next = JOB_NONE;
    if (cal_request)
      job_next = JOB_CAL;
    else if (inverse_pending)
      job_next = JOB_INVERSE;
    else if (recip_pending)
      job_next = JOB_RECIP;
    else if (gain_pending)
      job_next = JOB_GAIN;
    else if (low_pending)
      job_next = JOB_LOW;
    else if (middle_pending)
      job_next = JOB_MIDDLE;
    else if (high_pending)
      job_next = JOB_HIGH;
  end

  assign serial_start = !serial_busy && !serial_done && job_next != JOB_NONE;

  always_comb begin
    serial_divide = 1'b1;
    serial_a = 24'(step_low);
    serial_b = '0;
    serial_c = GAIN_HIGH;
    case (job_next)
      JOB_CAL: begin
        serial_divide = cal_divide;
        serial_a = cal_a;
        serial_b = cal_b;
        serial_c = cal_c;
      end
      JOB_INVERSE: begin
        serial_a = 24'(p_ref);
        serial_c = INVERSE_HIGH;
      end
      JOB_RECIP: begin
        serial_divide = 1'b0;
        serial_a = 24'(inverse_used >> 2);
        serial_b = 24'(fcw >> 3);
      end
      JOB_GAIN: serial_a = 24'(coarse_step);
      JOB_MIDDLE: serial_a = 24'(step_middle);
      JOB_HIGH: serial_a = 24'(step_high);
      default: ;
    endcase
  end

  cs_serial #(.W(24)) serial (
    .clk,
    .rst_n,
    .start(serial_start),
    .divide(serial_divide),
    .a(serial_a),
    .b(serial_b),
    .c(serial_c),
    .busy(serial_busy),
    .done(serial_done),
    .product(serial_product),
    .quotient(serial_quotient)
  );

  assign cal_quotient = serial_quotient[23:24-DUTY_W];
  assign cal_taken = serial_start && job_next == JOB_CAL;
  assign cal_answer = serial_done && job == JOB_CAL;

  // 1/P = FCW / P_ref, formed on the shared multiplier in the cycle the new FCW is accepted
  assign gain_request = fcw_accepted;
  assign operand_x = PRODUCT_X_W'(write_data[FCW_W-1:3]);
  assign operand_g = PRODUCT_G_W'(inverse_used >> 2);

  always_ff @(posedge clk or negedge rst_n) begin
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
      recip <= RECIP_RESET;
      inverse <= INVERSE_RESET;
      gain <= GAIN_RESET;
      gain_low <= GAIN_RESET;
      gain_middle <= GAIN_RESET;
      gain_high <= GAIN_RESET;
      inverse_pending <= 1'b0;
      recip_pending <= 1'b0;
      gain_pending <= 1'b0;
      low_pending <= 1'b0;
      middle_pending <= 1'b0;
      high_pending <= 1'b0;
      blend_pending <= 1'b0;
      recip_stale <= 1'b0;
      job <= JOB_NONE;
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
        recip <= RECIP_W'(product >> RECIP_SHIFT);
        recip_pending <= 1'b0;
        // a serial 1/P still running belongs to the old FCW
        recip_stale <= job == JOB_RECIP;
        if (calibrated)
          gain <= gain_interpolated;
      end
      if (write_enable) begin
        case (write_address)
          ADDR_GEAR_HOLD: begin
            gear_pin <= write_data[1:0];
            gear_pinned <= write_data[2];
          end
          ADDR_PHASE_OFFSET: phase_offset <= write_data[PHE_W-1:0];
          ADDR_P_REF: begin
            p_ref <= write_data[P_REF_W-1:0];
            inverse_pending <= 1'b1;
          end
          ADDR_COARSE_STEP: begin
            coarse_step <= write_data[STEP_W-1:0];
            calibrated <= 1'b0;
            gain_pending <= 1'b1;
          end
          ADDR_STEP_LO: begin
            step_low <= write_data[STEP_W-1:0];
            low_pending <= 1'b1;
          end
          ADDR_STEP_MID: begin
            step_middle <= write_data[STEP_W-1:0];
            middle_pending <= 1'b1;
          end
          ADDR_STEP_HI: begin
            step_high <= write_data[STEP_W-1:0];
            high_pending <= 1'b1;
          end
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
        inverse_pending <= 1'b1;
        low_pending <= 1'b1;
        middle_pending <= 1'b1;
        high_pending <= 1'b1;
      end

      // serial jobs, each result stored as it finishes
      if (serial_start) begin
        job <= job_next;
        case (job_next)
          JOB_INVERSE: inverse_pending <= 1'b0;
          JOB_RECIP: recip_pending <= 1'b0;
          JOB_GAIN: gain_pending <= 1'b0;
          JOB_LOW: low_pending <= 1'b0;
          JOB_MIDDLE: middle_pending <= 1'b0;
          JOB_HIGH: high_pending <= 1'b0;
          default: ;
        endcase
      end
      if (serial_done) begin
        job <= JOB_NONE;
        case (job)
          JOB_INVERSE: begin
            inverse <= serial_quotient;
            recip_pending <= 1'b1;
          end
          JOB_RECIP: begin
            if (!recip_stale && !fcw_accepted)
              recip <= RECIP_W'(serial_product >> RECIP_SHIFT);
            recip_stale <= 1'b0;
          end
          JOB_GAIN: gain <= GAIN_W'(serial_quotient > 24'(2 ** GAIN_W - 1) ? 24'(2 ** GAIN_W - 1) : serial_quotient);
          JOB_LOW: gain_low <= GAIN_W'(serial_quotient > 24'(2 ** GAIN_W - 1) ? 24'(2 ** GAIN_W - 1) : serial_quotient);
          JOB_MIDDLE: gain_middle <= GAIN_W'(serial_quotient > 24'(2 ** GAIN_W - 1) ? 24'(2 ** GAIN_W - 1) : serial_quotient);
          JOB_HIGH: gain_high <= GAIN_W'(serial_quotient > 24'(2 ** GAIN_W - 1) ? 24'(2 ** GAIN_W - 1) : serial_quotient);
          default: ;
        endcase
        blend_pending <= job == JOB_LOW || job == JOB_MIDDLE || job == JOB_HIGH || blend_pending;
      end

      // once calibrated, the gain follows the preset code
      if (blend_pending && !serial_busy && !serial_done && job_next == JOB_NONE) begin
        blend_pending <= 1'b0;
        if (calibrated)
          gain <= gain_interpolated;
      end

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

    end
  end

  assign busy = serial_busy || serial_done || inverse_pending || recip_pending || gain_pending || low_pending
                || middle_pending || high_pending || blend_pending;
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
