`timescale 1ns / 1ps

module cs_filter
  import cs_pkg::*;
#(
  parameter int NT = 80
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       integrate,
  input  logic [1:0]                 gear,
  input  logic [GAIN_W-1:0]          gain,
  input  logic [RECIP_W-1:0]         recip,
  input  logic [DUTY_W-1:0]          duty,
  input  logic [PHASE_FRAC-1:0]      fraction,
  input  logic [$clog2(NT+1)-1:0]    edge_index,
  input  logic                       high_term,
  input  logic                       carry,
  input  logic signed [3:0]          count_difference,
  input  logic signed [CODES_W-1:0]  z,
  input  logic signed [11:0]         word_base,
  output logic signed [INTEGRAL_WORD_W-1:0] integral_word,
  output logic signed [FAST_W-1:0]   y
);

  localparam int SUM_W = INTEGRAL_W + 4;

  // a gear coefficient times a value as a sum of shifts, one per set bit of the coefficient
  function automatic logic signed [SUM_W-1:0] scaled(input logic signed [SUM_W-1:0] value, input int coefficient);
    scaled = '0;
    for (int shift = 0; shift <= COEF_FRAC; shift++)
      if (((coefficient >> shift) & 1) == 1)
        scaled = scaled + (value <<< shift);
  endfunction

  // proportional gains in fine codes, prepared one cycle ahead of the sample
  localparam int GAIN_SHIFT = GAIN_FRAC + COEF_FRAC - FAST_FRAC;
  localparam int ALPHA_MAX = ALPHA_GEAR0 > ALPHA_GEAR1 ? (ALPHA_GEAR0 > ALPHA_GEAR2 ? ALPHA_GEAR0 : ALPHA_GEAR2)
                           : (ALPHA_GEAR1 > ALPHA_GEAR2 ? ALPHA_GEAR1 : ALPHA_GEAR2);
  localparam int NEXT_W = $clog2((((2 ** GAIN_USED_W) - 1) * ALPHA_MAX >> GAIN_SHIFT) + 1);
  localparam int RECIP_SCALED_W = NEXT_W + RECIP_USED_W - RECIP_W;

  logic [1:0]                gear_applied;
  logic [GAIN_USED_W-1:0]    gain_used;
  logic [RECIP_USED_W-1:0]   recip_used;
  logic [SUM_W-1:0]          gain_product;
  logic [NEXT_W-1:0]         gain_next;
  logic [NEXT_W-1:0]         gain_scaled;
  logic [RECIP_SCALED_W-1:0] recip_scaled;
  logic [NEXT_W-1:0]         duty_scaled;
  logic [NEXT_W+RECIP_USED_W-1:0] recip_product;
  logic [NEXT_W+DUTY_W-1:0]       duty_product;
  logic [NEXT_W+PHASE_FRAC-1:0]   reference_product;

  assign gain_used = gain >= GAIN_W'(2 ** GAIN_USED_W) ? '1 : GAIN_USED_W'(gain);
  assign recip_used = recip >= RECIP_W'(2 ** RECIP_USED_W) ? '1 : RECIP_USED_W'(recip);

  always_comb begin
    case (gear)
      2'd0: gain_product = scaled(SUM_W'(gain_used), ALPHA_GEAR0);
      2'd1: gain_product = scaled(SUM_W'(gain_used), ALPHA_GEAR1);
      default: gain_product = scaled(SUM_W'(gain_used), ALPHA_GEAR2);
    endcase
  end

  assign gain_next = NEXT_W'(gain_product >> GAIN_SHIFT);
  assign recip_product = (NEXT_W+RECIP_USED_W)'(gain_next) * (NEXT_W+RECIP_USED_W)'(recip_used);
  assign duty_product = (NEXT_W+DUTY_W)'(gain_next) * (NEXT_W+DUTY_W)'(duty);

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      gear_applied <= 2'd0;
      gain_scaled <= '0;
      recip_scaled <= '0;
      duty_scaled <= '0;
    end else begin
      gear_applied <= gear;
      gain_scaled <= gain_next;
      recip_scaled <= RECIP_SCALED_W'(recip_product >> RECIP_W);
      duty_scaled <= NEXT_W'(duty_product >> DUTY_W);
    end
  end

  // integral path, fed by the registered exact phase error
  localparam logic signed [SUM_W-1:0] LIMIT = SUM_W'(64'sd1 <<< (13 + INTEGRAL_FRAC));

  // z times each gear's alpha and rho
  logic signed [SUM_W-1:0] z_wide;
  logic signed [SUM_W-1:0] z_alpha [3];
  logic signed [SUM_W-1:0] z_rho [3];

  assign z_wide = SUM_W'(z);
  assign z_alpha[0] = scaled(z_wide, ALPHA_GEAR0);
  assign z_alpha[1] = scaled(z_wide, ALPHA_GEAR1);
  assign z_alpha[2] = scaled(z_wide, ALPHA_GEAR2);
  assign z_rho[0] = scaled(z_wide, RHO_GEAR0);
  assign z_rho[1] = scaled(z_wide, RHO_GEAR1);
  assign z_rho[2] = scaled(z_wide, RHO_GEAR2);

  logic signed [INTEGRAL_W-1:0] integral;
  logic signed [SUM_W-1:0]      integral_sum;
  logic signed [SUM_W-1:0]      shift_correction;
  logic [1:0]                   applied_index;
  logic [1:0]                   gear_index;

  assign applied_index = gear_applied == 2'd3 ? 2'd2 : gear_applied;
  assign gear_index = gear == 2'd3 ? 2'd2 : gear;

  // a gear shift moves the change of the proportional term into the integral, so y does not jump
  assign shift_correction = gear != gear_applied ? z_alpha[applied_index] - z_alpha[gear_index] : '0;
  assign integral_sum = SUM_W'(integral) + z_rho[applied_index] + shift_correction;

  always_ff @(negedge clk) begin
    if (!rst_n || !integrate)
      integral <= '0;
    else
      integral <= integral_sum > LIMIT ? INTEGRAL_W'(LIMIT)
                : integral_sum < -LIMIT ? INTEGRAL_W'(-LIMIT) : INTEGRAL_W'(integral_sum);
  end

  assign integral_word = INTEGRAL_WORD_W'(integral >>> INTEGRAL_FRAC);

  // everything known before the sample is summed first, so the capture-to-word path is one sum
  logic signed [FAST_W-1:0] settled;
  assign reference_product = (NEXT_W+PHASE_FRAC)'(gain_scaled) * (NEXT_W+PHASE_FRAC)'(fraction);
  assign settled = $signed(FAST_W'(reference_product >> PHASE_FRAC))
                 + FAST_W'(integral >>> (INTEGRAL_FRAC - FAST_FRAC))
                 + (FAST_W'(word_base) <<< FAST_FRAC)
                 + FAST_W'(1 << (FAST_FRAC - 1));

  // proportional path from the sample captured on the last falling edge
  logic signed [4:0] whole_periods;

  // the carry joins the count difference, so one product covers both
  assign whole_periods = 5'(count_difference) - 5'(carry);
  assign y = settled
           + FAST_W'(whole_periods) * $signed(FAST_W'(gain_scaled))
           - (high_term ? $signed(FAST_W'(duty_scaled)) : '0)
           - $signed(FAST_W'(edge_index)) * $signed(FAST_W'(recip_scaled));

endmodule
