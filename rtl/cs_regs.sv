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
  input  logic [2:0]                cal_store,
  input  logic [FCW_W-1:0]          cal_value,
  input  logic [5:0]                cal_trim,
  input  logic [3:0]                cal_tilt,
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
  output logic [FCW_W-1:0]          cfw,
  output logic                      hop,
  output logic                      pause,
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
  output logic [5:0]                medium_ratio,
  output logic [9:0]                status
);

  logic                 bias_en;
  logic [5:0]           trim;
  logic [3:0]           tilt;
  logic [P_REF_W-1:0]   p_ref;
  logic [STEP_W-1:0]    coarse_step;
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

  // writes are decoded from the bus and taken on the falling edge
  logic [63:0] written;
  assign written = reg_we ? 64'd1 << reg_addr : '0;

  logic write_fcw;
  logic write_preset;
  logic write_status;

  assign write_fcw = written[ADDR_FCW];
  assign write_preset = written[ADDR_PRESET];
  assign write_status = written[ADDR_STATUS];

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
  assign preset_word = cal_load ? fcw : reg_wdata[FCW_W-1:0];
  assign fcw_offset = $signed({2'b0, preset_word}) - $signed({2'b0, cfw}) + (FCW_W+2)'(1 << (FCW_FRAC - 1));
  assign preset_wide = 7'(fcw_offset >>> FCW_FRAC) + $signed({2'b0, cal_load ? CAL_C_MID : c_mid});
  assign fcw_in_range = reg_wdata >= 32'(FCW_MIN) && reg_wdata <= 32'(FCW_MAX);
  assign preset_in_range = preset_wide >= 0 && preset_wide <= 7'(NC);
  assign fcw_accepted = write_fcw && fcw_in_range && (manual_preset || preset_in_range);
  assign fcw_refused = write_fcw && !fcw_accepted;
  assign preset_refused = write_preset && (reg_wdata[4:0] > 5'(NC) || |reg_wdata[7:5]);

  assign preset_coarse = manual_preset ? manual_coarse : auto_coarse;
  assign preset_medium = manual_preset ? manual_medium : 6'(MEDIUM_MID);
  assign preset_fine = manual_preset ? manual_fine : 7'(FINE_MID);

  // gain at the preset code, between the gains at c_lo, c_mid and c_hi, with weights in 1/256
  logic [GAIN_W-1:0]        gain_low;
  logic [GAIN_W-1:0]        gain_middle;
  logic [GAIN_W-1:0]        gain_high;
  logic [GAIN_W-1:0]        blend_from;
  logic [GAIN_W-1:0]        blend_to;
  logic [8:0]               blend_weight;
  logic signed [GAIN_W+9:0] blend;
  logic [GAIN_W-1:0]        gain_interpolated;

  always_comb begin
    blend_from = gain_low;
    blend_to = gain_low;
    blend_weight = '0;
    if (auto_coarse >= CAL_C_HI) begin
      blend_from = gain_high;
      blend_to = gain_high;
    end else if (auto_coarse >= CAL_C_MID) begin
      blend_from = gain_middle;
      blend_to = gain_high;
      blend_weight = 9'(auto_coarse - CAL_C_MID) << 6;
    end else if (auto_coarse > CAL_C_LO) begin
      blend_to = gain_middle;
      blend_weight = auto_coarse - CAL_C_LO == 5'd1 ? 9'd85 : 9'd171;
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
  assign bias_next = written[ADDR_CTRL] ? reg_wdata[0] : bias_en;
  assign trim_next = cal_load ? cal_trim : written[ADDR_TRIM] ? reg_wdata[5:0] : trim;
  assign tilt_next = cal_load ? cal_tilt : written[ADDR_TILT] ? reg_wdata[3:0] : tilt;

  // 1/P_ref, 1/P and the gains on the shared serial unit, one job at a time, calibration first
  typedef enum logic [2:0] {JOB_NONE, JOB_INVERSE, JOB_RECIP, JOB_GAIN, JOB_LOW, JOB_MIDDLE, JOB_HIGH, JOB_CAL} job_t;

  localparam logic [23:0] INVERSE_HIGH = 24'(1 << (INVERSE_FRAC + P_REF_FRAC - 24));
  localparam logic [23:0] GAIN_HIGH = 24'((64'(FINE_PER_COARSE) << (STEP_FRAC + GAIN_FRAC)) >> 24);
  localparam int RECIP_SHIFT = FCW_FRAC - 5 + INVERSE_FRAC - 5 - RECIP_W;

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
  logic [GAIN_W-1:0]    serial_gain;

  // 1/P_ref to 14 bits for the multipliers, a reference period of 512 stages or more
  logic [PRODUCT_G_W-1:0] inverse_operand;
  assign inverse_operand = inverse >= INVERSE_W'(2 ** (PRODUCT_G_W + 5)) ? '1 : PRODUCT_G_W'(inverse >> 5);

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
        serial_a = 24'(inverse_operand);
        serial_b = 24'(fcw >> 5);
      end
      JOB_GAIN: serial_a = 24'(coarse_step);
      JOB_MIDDLE: serial_a = 24'(step_middle);
      JOB_HIGH: serial_a = 24'(step_high);
      default: ;
    endcase
  end

  // the serial unit's clock runs only while it has a job
  logic clock_serial;

  cs_clock_gate gate_serial (.clk, .rst_n, .enable(serial_start || serial_busy || serial_done), .gated(clock_serial));

  cs_serial #(.W(24)) serial (
    .clk(clock_serial),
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

  assign serial_gain = serial_quotient > 24'(2 ** GAIN_W - 1) ? '1 : GAIN_W'(serial_quotient);
  assign cal_quotient = serial_quotient[23:24-DUTY_W];
  assign cal_taken = serial_start && job_next == JOB_CAL;
  assign cal_answer = serial_done && job == JOB_CAL;

  // 1/P = FCW / P_ref, formed on the shared multiplier in the cycle after the new FCW is taken, before the
  // controller sees the hop
  assign gain_request = pause;
  assign operand_x = PRODUCT_X_W'(fcw >> 5);
  assign operand_g = inverse_operand;

  // every register written by the bus, calibration or the serial unit runs on a gated clock
  logic clock_ctrl;
  logic clock_fcw;
  logic clock_auto;
  logic clock_gear;
  logic clock_offset;
  logic clock_p_ref;
  logic clock_step;
  logic clock_cfw;
  logic clock_c_mid;
  logic clock_trim;
  logic clock_tilt;
  logic clock_duty;
  logic clock_preset;
  logic clock_fe_limit;
  logic clock_phe_limit;
  logic clock_hold;
  logic clock_low;
  logic clock_middle;
  logic clock_high;
  logic clock_ratio;
  logic clock_inverse;
  logic clock_gain;
  logic clock_gains;
  logic clock_recip;

  logic load_gain;
  logic store_low;
  logic store_middle;
  logic store_high;
  logic store_recip;

  assign load_gain = pause && calibrated || serial_done && job == JOB_GAIN
                     || blend_pending && !serial_busy && !serial_done && job_next == JOB_NONE && calibrated;
  assign store_low = written[ADDR_STEP_LO] || cal_store == 3'd2;
  assign store_middle = written[ADDR_STEP_MID] || cal_store == 3'd3;
  assign store_high = written[ADDR_STEP_HI] || cal_store == 3'd6;
  assign store_recip = pause || serial_done && job == JOB_RECIP && !recip_stale;

  cs_clock_gate gate_ctrl (.clk, .rst_n, .enable(written[ADDR_CTRL]), .gated(clock_ctrl));
  cs_clock_gate gate_fcw (.clk, .rst_n, .enable(fcw_accepted), .gated(clock_fcw));
  cs_clock_gate gate_auto (.clk, .rst_n, .enable(fcw_accepted || cal_load), .gated(clock_auto));
  cs_clock_gate gate_gear (.clk, .rst_n, .enable(written[ADDR_GEAR_HOLD]), .gated(clock_gear));
  cs_clock_gate gate_offset (.clk, .rst_n, .enable(written[ADDR_PHASE_OFFSET]), .gated(clock_offset));
  cs_clock_gate gate_p_ref (.clk, .rst_n, .enable(written[ADDR_P_REF] || cal_store == 3'd5), .gated(clock_p_ref));
  cs_clock_gate gate_step (.clk, .rst_n, .enable(written[ADDR_COARSE_STEP]), .gated(clock_step));
  cs_clock_gate gate_cfw (.clk, .rst_n, .enable(written[ADDR_CFW] || cal_store == 3'd1), .gated(clock_cfw));
  cs_clock_gate gate_c_mid (.clk, .rst_n, .enable(written[ADDR_C_MID] || cal_load), .gated(clock_c_mid));
  cs_clock_gate gate_trim (.clk, .rst_n, .enable(written[ADDR_TRIM] || cal_load), .gated(clock_trim));
  cs_clock_gate gate_tilt (.clk, .rst_n, .enable(written[ADDR_TILT] || cal_load), .gated(clock_tilt));
  cs_clock_gate gate_duty (.clk, .rst_n, .enable(written[ADDR_DUTY] || cal_store == 3'd4), .gated(clock_duty));
  cs_clock_gate gate_preset (.clk, .rst_n, .enable(write_preset && !preset_refused), .gated(clock_preset));
  cs_clock_gate gate_fe_limit (.clk, .rst_n, .enable(written[ADDR_FE_LIMIT]), .gated(clock_fe_limit));
  cs_clock_gate gate_phe_limit (.clk, .rst_n, .enable(written[ADDR_PHE_LIMIT]), .gated(clock_phe_limit));
  cs_clock_gate gate_hold (.clk, .rst_n, .enable(written[ADDR_HOLD]), .gated(clock_hold));
  cs_clock_gate gate_low (.clk, .rst_n, .enable(store_low), .gated(clock_low));
  cs_clock_gate gate_middle (.clk, .rst_n, .enable(store_middle), .gated(clock_middle));
  cs_clock_gate gate_high (.clk, .rst_n, .enable(store_high), .gated(clock_high));
  cs_clock_gate gate_ratio (.clk, .rst_n, .enable(written[ADDR_MEDIUM_RATIO] || cal_store == 3'd7),
                            .gated(clock_ratio));
  cs_clock_gate gate_inverse (.clk, .rst_n, .enable(serial_done && job == JOB_INVERSE), .gated(clock_inverse));
  cs_clock_gate gate_gain (.clk, .rst_n, .enable(load_gain), .gated(clock_gain));
  cs_clock_gate gate_gains (.clk, .rst_n, .enable(serial_done), .gated(clock_gains));
  cs_clock_gate gate_recip (.clk, .rst_n, .enable(store_recip), .gated(clock_recip));

  always_ff @(posedge clock_ctrl or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      run <= 1'b0;
      start_mode <= MODE_COARSE;
      manual_preset <= 1'b0;
      auto_start <= 1'b0;
      hold_fine <= 1'b0;
    end else begin
      bias_en <= reg_wdata[0];
      run <= reg_wdata[1];
      start_mode <= reg_wdata[3:2];
      manual_preset <= reg_wdata[4];
      auto_start <= reg_wdata[5];
      hold_fine <= reg_wdata[6];
    end
  end

  always_ff @(posedge clock_fcw or negedge rst_n) begin
    if (!rst_n)
      fcw <= FCW_RESET;
    else
      fcw <= reg_wdata[FCW_W-1:0];
  end

  always_ff @(posedge clock_auto or negedge rst_n) begin
    if (!rst_n)
      auto_coarse <= COARSE_RESET;
    else
      auto_coarse <= 5'(preset_wide);
  end

  always_ff @(posedge clock_gear or negedge rst_n) begin
    if (!rst_n) begin
      gear_pin <= 2'd0;
      gear_pinned <= 1'b0;
    end else begin
      gear_pin <= reg_wdata[1:0];
      gear_pinned <= reg_wdata[2];
    end
  end

  always_ff @(posedge clock_offset or negedge rst_n) begin
    if (!rst_n)
      phase_offset <= '0;
    else
      phase_offset <= reg_wdata[PHE_W-1:0];
  end

  always_ff @(posedge clock_p_ref or negedge rst_n) begin
    if (!rst_n)
      p_ref <= P_REF_RESET;
    else
      p_ref <= written[ADDR_P_REF] ? reg_wdata[P_REF_W-1:0] : P_REF_W'(cal_value);
  end

  always_ff @(posedge clock_step or negedge rst_n) begin
    if (!rst_n)
      coarse_step <= STEP_RESET;
    else
      coarse_step <= reg_wdata[STEP_W-1:0];
  end

  always_ff @(posedge clock_cfw or negedge rst_n) begin
    if (!rst_n)
      cfw <= CFW_RESET;
    else
      cfw <= written[ADDR_CFW] ? reg_wdata[FCW_W-1:0] : cal_value;
  end

  always_ff @(posedge clock_c_mid or negedge rst_n) begin
    if (!rst_n)
      c_mid <= C_MID_RESET;
    else
      c_mid <= cal_load ? CAL_C_MID : reg_wdata[4:0];
  end

  always_ff @(posedge clock_trim or negedge rst_n) begin
    if (!rst_n)
      trim <= TRIM_RESET;
    else
      trim <= trim_next;
  end

  always_ff @(posedge clock_tilt or negedge rst_n) begin
    if (!rst_n)
      tilt <= TILT_RESET;
    else
      tilt <= tilt_next;
  end

  always_ff @(posedge clock_duty or negedge rst_n) begin
    if (!rst_n)
      duty <= DUTY_RESET;
    else
      duty <= written[ADDR_DUTY] ? reg_wdata[DUTY_W-1:0] : DUTY_W'(cal_value);
  end

  always_ff @(posedge clock_preset or negedge rst_n) begin
    if (!rst_n) begin
      manual_coarse <= COARSE_RESET;
      manual_medium <= 6'(MEDIUM_MID);
      manual_fine <= 7'(FINE_MID);
    end else begin
      manual_coarse <= reg_wdata[4:0];
      manual_medium <= reg_wdata[13:8];
      manual_fine <= reg_wdata[22:16];
    end
  end

  always_ff @(posedge clock_fe_limit or negedge rst_n) begin
    if (!rst_n) begin
      fe_coarse_limit <= FE_COARSE_LIMIT_RESET;
      fe_medium_limit <= FE_MEDIUM_LIMIT_RESET;
    end else begin
      fe_coarse_limit <= reg_wdata[LIMIT_W-1:0];
      fe_medium_limit <= reg_wdata[16+LIMIT_W-1:16];
    end
  end

  always_ff @(posedge clock_phe_limit or negedge rst_n) begin
    if (!rst_n) begin
      phe_loss_limit <= PHE_LOSS_LIMIT_RESET;
      phe_lock_limit <= PHE_LOCK_LIMIT_RESET;
    end else begin
      phe_loss_limit <= reg_wdata[LIMIT_W-1:0];
      phe_lock_limit <= reg_wdata[16+LIMIT_W-1:16];
    end
  end

  always_ff @(posedge clock_hold or negedge rst_n) begin
    if (!rst_n) begin
      coarse_hold <= COARSE_HOLD_RESET;
      medium_hold <= MEDIUM_HOLD_RESET;
      gear_hold <= GEAR_HOLD_RESET;
      loss_hold <= LOSS_HOLD_RESET;
    end else begin
      coarse_hold <= reg_wdata[7:0];
      medium_hold <= reg_wdata[15:8];
      gear_hold <= reg_wdata[23:16];
      loss_hold <= reg_wdata[31:24];
    end
  end

  always_ff @(posedge clock_low or negedge rst_n) begin
    if (!rst_n)
      step_low <= STEP_RESET;
    else
      step_low <= written[ADDR_STEP_LO] ? reg_wdata[STEP_W-1:0] : STEP_W'(cal_value);
  end

  always_ff @(posedge clock_middle or negedge rst_n) begin
    if (!rst_n)
      step_middle <= STEP_RESET;
    else
      step_middle <= written[ADDR_STEP_MID] ? reg_wdata[STEP_W-1:0] : STEP_W'(cal_value);
  end

  always_ff @(posedge clock_high or negedge rst_n) begin
    if (!rst_n)
      step_high <= STEP_RESET;
    else
      step_high <= written[ADDR_STEP_HI] ? reg_wdata[STEP_W-1:0] : STEP_W'(cal_value);
  end

  always_ff @(posedge clock_ratio or negedge rst_n) begin
    if (!rst_n)
      medium_ratio <= 6'(FINE_PER_MEDIUM);
    else
      medium_ratio <= written[ADDR_MEDIUM_RATIO] ? reg_wdata[5:0] : 6'(cal_value);
  end

  always_ff @(posedge clock_inverse or negedge rst_n) begin
    if (!rst_n)
      inverse <= INVERSE_RESET;
    else
      inverse <= INVERSE_W'(serial_quotient);
  end

  always_ff @(posedge clock_gain or negedge rst_n) begin
    if (!rst_n)
      gain <= GAIN_RESET;
    else
      gain <= serial_done && job == JOB_GAIN ? serial_gain : gain_interpolated;
  end

  always_ff @(posedge clock_gains or negedge rst_n) begin
    if (!rst_n) begin
      gain_low <= GAIN_RESET;
      gain_middle <= GAIN_RESET;
      gain_high <= GAIN_RESET;
    end else begin
      if (job == JOB_LOW)
        gain_low <= serial_gain;
      if (job == JOB_MIDDLE)
        gain_middle <= serial_gain;
      if (job == JOB_HIGH)
        gain_high <= serial_gain;
    end
  end

  always_ff @(posedge clock_recip or negedge rst_n) begin
    if (!rst_n)
      recip <= RECIP_RESET;
    else
      recip <= pause ? RECIP_W'(product >> RECIP_SHIFT) : RECIP_W'(serial_product >> RECIP_SHIFT);
  end

  // flags, job state and the hop, every cycle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pause <= 1'b0;
      hop <= 1'b0;
      range_fail <= 1'b0;
      lock_fail <= 1'b0;
      no_edge <= 1'b0;
      cal_fail <= 1'b0;
      calibrated <= 1'b0;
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
      pause <= fcw_accepted;
      hop <= pause;

      if (written[ADDR_P_REF])
        inverse_pending <= 1'b1;
      if (written[ADDR_COARSE_STEP]) begin
        calibrated <= 1'b0;
        gain_pending <= 1'b1;
      end
      if (store_low)
        low_pending <= 1'b1;
      if (store_middle)
        middle_pending <= 1'b1;
      if (store_high)
        high_pending <= 1'b1;
      if (cal_load) begin
        calibrated <= 1'b1;
        inverse_pending <= 1'b1;
        blend_pending <= 1'b1;
      end

      // a serial 1/P still running belongs to the old FCW
      if (fcw_accepted)
        recip_stale <= job == JOB_RECIP || recip_stale;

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
        if (job == JOB_INVERSE)
          recip_pending <= 1'b1;
        if (job == JOB_RECIP)
          recip_stale <= 1'b0;
        if (job == JOB_LOW || job == JOB_MIDDLE || job == JOB_HIGH)
          blend_pending <= 1'b1;
      end
      if (blend_pending && !serial_busy && !serial_done && job_next == JOB_NONE)
        blend_pending <= 1'b0;

      // sticky flags, cleared by writing ones
      range_fail <= range_fail_event || fcw_refused || preset_refused
                    || (range_fail && !(write_status && reg_wdata[5]));
      lock_fail <= lock_fail_event || (lock_fail && !(write_status && reg_wdata[6]));
      no_edge <= no_edge_event || (no_edge && !(write_status && reg_wdata[7]));
      cal_fail <= cal_fail_event || (cal_fail && !(write_status && reg_wdata[9]));
    end
  end

  assign busy = serial_busy || serial_done || inverse_pending || recip_pending || gain_pending || low_pending
                || middle_pending || high_pending || blend_pending || pause;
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
      ADDR_MEDIUM_RATIO: reg_rdata = 32'(medium_ratio);
      default: reg_rdata = '0;
    endcase
  end

endmodule
