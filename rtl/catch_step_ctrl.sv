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
  output logic [5:0]    trim,
  output logic [3:0]    tilt,
  output logic [15:0]   coarse,
  output logic [5:0]    medium_code,
  output logic [6:0]    fine,
  output logic          vpa_rst_n,
  output logic [8:0]    status
);

  logic                      run;
  logic [1:0]                start_mode;
  logic                      manual_preset;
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

  localparam int INDEX_W = $clog2(NT + 1);

  logic signed [PHE_W-1:0]   phe;
  logic signed [FE_W-1:0]    fe;
  logic                      no_edge;
  logic [INDEX_W-1:0]        edge_index;
  logic                      high_term;
  logic                      carry;
  logic signed [3:0]         count_difference;
  logic [PHASE_FRAC-1:0]     fraction;
  logic signed [FAST_W-1:0]  filter_out;
  logic signed [11:0]        word_base;
  logic signed [INTEGRAL_WORD_W-1:0] integral_word;
  logic signed [CODES_W-1:0] codes;
  logic                      medium_up;
  logic                      medium_down;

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

  cs_regs registers (
    .clk,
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
    .bias_en,
    .run,
    .start_mode,
    .manual_preset,
    .fcw,
    .hop,
    .gear_pinned,
    .gear_pin,
    .phase_offset,
    .recip,
    .duty,
    .gain,
    .trim,
    .tilt,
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
    .status
  );

  cs_pd #(.NT(NT)) phase_detector (
    .clk,
    .rst_n,
    .tdc_q,
    .vpa_q,
    .vpa_sel,
    .fcw,
    .recip,
    .duty,
    .phase_offset,
    .realign,
    .edge_index,
    .high_term,
    .carry,
    .count_difference,
    .fraction,
    .phe,
    .fe,
    .no_edge
  );

  cs_filter #(.NT(NT)) loop_filter (
    .clk,
    .rst_n,
    .integrate,
    .gear,
    .gain,
    .recip,
    .duty,
    .fraction,
    .edge_index,
    .high_term,
    .carry,
    .count_difference,
    .z(codes),
    .word_base,
    .integral_word,
    .y(filter_out)
  );

  assign fine_mode = mode == MODE_FINE;

  cs_norm normaliser (
    .clk,
    .rst_n,
    .phe,
    .fe,
    .use_phase(fine_mode),
    .gain,
    .y(filter_out),
    .integral_word,
    .word_base,
    .load,
    .load_fine,
    .track,
    .medium_code,
    .codes,
    .medium_up,
    .medium_down,
    .fine
  );

  cs_aluc controller (
    .clk,
    .rst_n,
    .run,
    .start_mode,
    .manual_preset,
    .hop,
    .preset_coarse,
    .preset_medium,
    .preset_fine,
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
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      vpa_rst_n <= 1'b0;
    end else begin
      vpa_rst_n <= 1'b1;
    end
  end

endmodule
