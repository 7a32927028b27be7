`timescale 1ns / 1ps

module catch_step_ctrl
  import cs_pkg::*;
#(
  parameter int NT = 80
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic [NT-1:0] tdc_q,
  input  logic [7:0]    vpa_q,
  input  logic          vpa_sel,
  input  logic          reg_we,
  input  logic [5:0]    reg_addr,
  input  logic [31:0]   reg_wdata,
  output logic [31:0]   reg_rdata,
  output logic          bias_en,
  output logic          bias_bypass,
  output logic [5:0]    trim,
  output logic [3:0]    tilt,
  output logic [15:0]   coarse,
  output logic [5:0]    medium_code,
  output logic [6:0]    fine,
  output logic          vpa_rst_n,
  output logic [9:0]    status
);

  // every register runs on the falling FREF edge, through one inversion at the root of the clock
  logic                      logic_clock;

  cs_clock_root root (
    .fref(clk),
    .clk(logic_clock)
  );

  logic                      run;
  logic                      register_run;
  logic                      auto_start;
  logic                      busy;
  logic                      register_hop;
  logic [1:0]                start_mode;
  logic                      manual_preset;
  logic                      hold_fine;
  logic [FCW_W-1:0]          fcw;
  logic                      hop;
  logic                      gear_pinned;
  logic [1:0]                gear_pin;
  logic signed [PHE_W-1:0]   phase_offset;
  logic [RECIP_W-1:0]        recip;
  logic [DUTY_W-1:0]         duty;
  logic [GAIN_W-1:0]         gain;
  logic [4:0]                preset_coarse;
  logic [5:0]                preset_medium;
  logic [6:0]                preset_fine;
  logic [LIMIT_W-1:0]        fe_coarse_limit;
  logic [LIMIT_W-1:0]        fe_medium_limit;
  logic [LIMIT_W-1:0]        phe_loss_limit;
  logic [LIMIT_W-1:0]        phe_lock_limit;
  logic [7:0]                coarse_hold;
  logic [7:0]                medium_hold;
  logic [7:0]                gear_hold;
  logic [7:0]                loss_hold;


  logic signed [PHE_W-1:0]   phe;
  logic signed [FE_W-1:0]    fe;
  logic                      no_edge;
  logic signed [FAST_W-1:0]  filter_out;
  logic signed [11:0]        word_base;
  logic signed [INTEGRAL_WORD_W-1:0] integral_word;
  logic signed [CODES_W-1:0] codes;
  logic                      medium_up;
  logic                      medium_down;
  logic                      register_request;
  logic [PRODUCT_X_W-1:0]    register_x;
  logic [PRODUCT_G_W-1:0]    register_g;
  logic [PRODUCT_X_W+PRODUCT_G_W-1:0] product;
  logic                      cal_request;
  logic                      cal_divide;
  logic [23:0]               cal_a;
  logic [23:0]               cal_b;
  logic [23:0]               cal_c;
  logic                      cal_taken;
  logic                      cal_answer;
  logic [47:0]               serial_product;
  logic [DUTY_W-1:0]         cal_quotient;

  logic [1:0]                mode;
  logic [1:0]                gear;
  logic                      locked;
  logic [4:0]                coarse_code;
  logic                      load;
  logic [6:0]                load_fine;
  logic                      realign;
  logic                      track;
  logic                      integrate;
  logic                      range_fail_event;
  logic                      lock_fail_event;
  logic                      fine_mode;

  logic [$clog2(NT+1)-1:0]   rising_index;
  logic [$clog2(NT+1)-1:0]   falling_index;
  logic [7:0]                r_v;

  logic                      cal_start;
  logic                      cal_active;
  logic                      cal_active_next;
  logic [5:0]                cal_trim_next;
  logic [3:0]                cal_tilt_next;
  logic                      register_bias_next;
  logic [5:0]                register_trim_next;
  logic [3:0]                register_tilt_next;
  logic                      cal_done;
  logic                      cal_fail;
  logic                      cal_load;
  logic [5:0]                cal_trim;
  logic [3:0]                cal_tilt;
  logic [4:0]                cal_coarse;
  logic [5:0]                cal_medium;
  logic [6:0]                cal_fine;
  logic [5:0]                medium_ratio;
  logic [2:0]                cal_store;
  logic [FCW_W-1:0]          cal_value;
  logic [FCW_W-1:0]          cfw;
  logic                      pause;

  logic                      sequence_run;
  logic                      sequence_hop;
  logic                      sequence_bypass_next;
  logic [2:0]                sequence_state;

  logic                      preset_manual;
  logic [4:0]                words_coarse;
  logic [5:0]                words_medium;
  logic [6:0]                words_fine;

  cs_regs registers (
    .clk(logic_clock),
    .rst_n,
    .reg_we,
    .reg_addr,
    .reg_wdata,
    .reg_rdata,
    .mode,
    .gear,
    .locked,
    .coarse(coarse_code),
    .medium_code,
    .fine,
    .phe,
    .fe,
    .range_fail_event,
    .lock_fail_event,
    .no_edge_event(no_edge),
    .cal_fail_event(cal_done && cal_fail),
    .cal_load,
    .cal_store,
    .cal_value,
    .cal_trim,
    .cal_tilt,
    .sequence_state,
    .cal_request,
    .cal_divide,
    .cal_a,
    .cal_b,
    .cal_c,
    .cal_taken,
    .cal_answer,
    .serial_product,
    .cal_quotient,
    .gain_request(register_request),
    .operand_x(register_x),
    .operand_g(register_g),
    .product,
    .bias_next(register_bias_next),
    .run(register_run),
    .auto_start,
    .busy,
    .start_mode,
    .manual_preset,
    .hold_fine,
    .fcw,
    .cfw,
    .hop(register_hop),
    .pause,
    .gear_pinned,
    .gear_pin,
    .phase_offset,
    .recip,
    .duty,
    .gain,
    .trim_next(register_trim_next),
    .tilt_next(register_tilt_next),
    .preset_coarse,
    .preset_medium,
    .preset_fine,
    .fe_coarse_limit,
    .fe_medium_limit,
    .phe_loss_limit,
    .phe_lock_limit,
    .coarse_hold,
    .medium_hold,
    .gear_hold,
    .loss_hold,
    .medium_ratio,
    .status
  );

  cs_pd #(.NT(NT)) phase_detector (
    .clk(logic_clock),
    .rst_n,
    .tdc_q,
    .vpa_q,
    .vpa_sel,
    .fcw,
    .recip,
    .duty,
    .phase_offset,
    .realign,
    .rising_index,
    .falling_index,
    .r_v,
    .phe,
    .fe,
    .no_edge
  );

  cs_cal #(.NT(NT)) calibration (
    .clk(logic_clock),
    .rst_n,
    .start(cal_start),
    .stop(!auto_start),
    .count(r_v),
    .rising_index,
    .falling_index,
    .active(cal_active),
    .active_next(cal_active_next),
    .done(cal_done),
    .fail(cal_fail),
    .trim,
    .tilt,
    .trim_code(cal_trim),
    .tilt_code(cal_tilt),
    .trim_next(cal_trim_next),
    .tilt_next(cal_tilt_next),
    .coarse(cal_coarse),
    .medium_code(cal_medium),
    .fine_code(cal_fine),
    .cfw,
    .store(cal_store),
    .value(cal_value),
    .request(cal_request),
    .request_divide(cal_divide),
    .request_a(cal_a),
    .request_b(cal_b),
    .request_c(cal_c),
    .taken(cal_taken),
    .answer(cal_answer),
    .product(serial_product),
    .quotient(cal_quotient)
  );

  cs_seq sequencer (
    .clk(logic_clock),
    .rst_n,
    .enable(auto_start),
    .fcw_written(register_hop),
    .cal_done,
    .cal_fail,
    .busy,
    .cal_start,
    .cal_load,
    .run(sequence_run),
    .hop(sequence_hop),
    .bypass_next(sequence_bypass_next),
    .state(sequence_state)
  );

  assign run = register_run || sequence_run;
  assign hop = auto_start ? sequence_hop : register_hop;

  // Bias, its filter bypass and the trim and tilt words leave straight from registers loaded with the next
  // selection, because the banks need them within 2 ns of the falling edge. The sequencer leaves OFF on the
  // edge after auto_start.
  always_ff @(posedge logic_clock or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      bias_bypass <= 1'b1;
      trim <= TRIM_RESET;
      tilt <= TILT_RESET;
    end else begin
      bias_en <= register_bias_next || auto_start;
      // without the start-up bit the bypass is open while the bias is on, so a manual start gets no fast settle
      bias_bypass <= auto_start ? sequence_bypass_next : !register_bias_next;
      trim <= cal_active_next ? cal_trim_next : register_trim_next;
      tilt <= cal_active_next ? cal_tilt_next : register_tilt_next;
    end
  end

  // calibration drives the banks through the preset path while it runs
  assign preset_manual = manual_preset || cal_active;
  assign words_coarse = cal_active ? cal_coarse : preset_coarse;
  assign words_medium = cal_active ? cal_medium : preset_medium;
  assign words_fine = cal_active ? cal_fine : preset_fine;

  cs_filter loop_filter (
    .clk(logic_clock),
    .rst_n,
    .integrate,
    .hold(register_request),
    .gear,
    .z(codes),
    .word_base,
    .integral_word,
    .y(filter_out)
  );

  assign fine_mode = mode == MODE_FINE;

  cs_norm normaliser (
    .clk(logic_clock),
    .rst_n,
    .phe,
    .fe,
    .use_phase(fine_mode),
    .gain,
    .gain_request(register_request),
    .operand_x(register_x),
    .operand_g(register_g),
    .product,
    .y(filter_out),
    .integral_word,
    .word_base,
    .load,
    .load_fine,
    .track,
    .hold_fine,
    .medium_code,
    .medium_ratio,
    .codes,
    .medium_up,
    .medium_down,
    .fine
  );

  cs_aluc controller (
    .clk(logic_clock),
    .rst_n,
    .run,
    .pause,
    .start_mode,
    .manual_preset(preset_manual),
    .hop,
    .preset_coarse(words_coarse),
    .preset_medium(words_medium),
    .preset_fine(words_fine),
    .fe,
    .phe,
    .codes,
    .medium_up,
    .medium_down,
    .fine,
    .fe_coarse_limit,
    .fe_medium_limit,
    .phe_loss_limit,
    .phe_lock_limit,
    .coarse_hold,
    .medium_hold,
    .gear_hold,
    .loss_hold,
    .gear_pinned,
    .gear_pin,
    .hold_fine,
    .mode,
    .gear,
    .locked,
    .realign,
    .track,
    .integrate,
    .coarse(coarse_code),
    .coarse_thermometer(coarse),
    .medium_code,
    .load,
    .load_fine,
    .range_fail(range_fail_event),
    .lock_fail(lock_fail_event)
  );

  // VPA reset
  always_ff @(posedge logic_clock or negedge rst_n) begin
    if (!rst_n) begin
      vpa_rst_n <= 1'b0;
    end else begin
      vpa_rst_n <= 1'b1;
    end
  end

endmodule
