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

  function automatic logic [COEF_FRAC:0] alpha(input logic [1:0] selected);
    case (selected)
      2'd0: alpha = (COEF_FRAC+1)'(ALPHA_GEAR0);
      2'd1: alpha = (COEF_FRAC+1)'(ALPHA_GEAR1);
      default: alpha = (COEF_FRAC+1)'(ALPHA_GEAR2);
    endcase
  endfunction

  function automatic logic [COEF_FRAC:0] rho(input logic [1:0] selected);
    case (selected)
      2'd0: rho = (COEF_FRAC+1)'(RHO_GEAR0);
      2'd1: rho = (COEF_FRAC+1)'(RHO_GEAR1);
      default: rho = (COEF_FRAC+1)'(RHO_GEAR2);
    endcase
  endfunction

  // proportional gains in fine codes, prepared one cycle ahead of the sample
  localparam int GAIN_PRODUCT_W = GAIN_W + COEF_FRAC + 1;
  localparam int GAIN_SHIFT = GAIN_FRAC + COEF_FRAC - FAST_FRAC;

  logic [1:0]                gear_applied;
  logic [SCALED_W-1:0]       gain_scaled;
  logic [SCALED_W-1:0]       recip_scaled;
  logic [SCALED_W-1:0]       duty_scaled;
  logic [GAIN_PRODUCT_W-1:0] gain_product;
  logic [SCALED_W-1:0]       gain_next;
  logic [SCALED_W+RECIP_W-1:0]    recip_product;
  logic [SCALED_W+DUTY_W-1:0]     duty_product;
  logic [SCALED_W+PHASE_FRAC-1:0] reference_product;

  always_comb begin
    case (gear)
      2'd0: gain_product = GAIN_PRODUCT_W'(gain) * GAIN_PRODUCT_W'(ALPHA_GEAR0);
      2'd1: gain_product = GAIN_PRODUCT_W'(gain) * GAIN_PRODUCT_W'(ALPHA_GEAR1);
      default: gain_product = GAIN_PRODUCT_W'(gain) * GAIN_PRODUCT_W'(ALPHA_GEAR2);
    endcase
  end

  assign gain_next = SCALED_W'(gain_product >> GAIN_SHIFT);
  assign recip_product = (SCALED_W+RECIP_W)'(gain_next) * (SCALED_W+RECIP_W)'(recip);
  assign duty_product = (SCALED_W+DUTY_W)'(gain_next) * (SCALED_W+DUTY_W)'(duty);

  always_ff @(negedge clk) begin
    if (!rst_n) begin
      gear_applied <= 2'd0;
      gain_scaled <= '0;
      recip_scaled <= '0;
      duty_scaled <= '0;
    end else begin
      gear_applied <= gear;
      gain_scaled <= gain_next;
      recip_scaled <= SCALED_W'(recip_product >> RECIP_W);
      duty_scaled <= SCALED_W'(duty_product >> DUTY_W);
    end
  end

  // integral path, fed by the registered exact phase error
  localparam int SUM_W = INTEGRAL_W + 4;
  localparam logic signed [SUM_W-1:0] LIMIT = SUM_W'(64'sd1 <<< (13 + INTEGRAL_FRAC));

  function automatic logic signed [SUM_W-1:0] times(input logic signed [CODES_W-1:0] value,
                                                    input logic [COEF_FRAC:0] coefficient);
    times = SUM_W'(value) * $signed(SUM_W'(coefficient));
  endfunction

  // products with every constant first, so no multiplier takes a gear-selected operand
  logic signed [SUM_W-1:0] z_alpha [3];
  logic signed [SUM_W-1:0] z_rho [3];

  always_comb begin
    for (int g = 0; g < 3; g++) begin
      z_alpha[g] = times(z, alpha(2'(g)));
      z_rho[g] = times(z, rho(2'(g)));
    end
  end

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
  assign reference_product = (SCALED_W+PHASE_FRAC)'(gain_scaled) * (SCALED_W+PHASE_FRAC)'(fraction);
  assign settled = $signed(FAST_W'(reference_product >> PHASE_FRAC))
                 + FAST_W'(integral >>> (INTEGRAL_FRAC - FAST_FRAC))
                 + (FAST_W'(word_base) <<< FAST_FRAC)
                 + FAST_W'(1 << (FAST_FRAC - 1));

  // proportional path from the sample captured on the last falling edge
  assign y = settled
           + FAST_W'(count_difference) * $signed(FAST_W'(gain_scaled))
           - (carry ? $signed(FAST_W'(gain_scaled)) : '0)
           - (high_term ? $signed(FAST_W'(duty_scaled)) : '0)
           - $signed(FAST_W'(edge_index)) * $signed(FAST_W'(recip_scaled));

endmodule
