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
  input  logic                       prepare,
  input  logic [1:0]                 prepare_step,
  input  logic                       realign,
  input  logic [GAIN_W-1:0]          gain,
  input  logic [RECIP_W-1:0]         recip,
  input  logic [DUTY_W-1:0]          duty,
  input  logic [PHASE_FRAC-1:0]      fcw_fraction,
  input  logic [PHASE_FRAC-1:0]      fraction_next,
  input  logic                       fraction_wrap,
  input  logic [$clog2(NT+1)-1:0]    edge_index,
  input  logic                       high_term,
  input  logic                       carry,
  input  logic signed [3:0]          count_difference,
  input  logic signed [CODES_W-1:0]  z,
  input  logic signed [11:0]         word_base,
  output logic                       product_request,
  output logic [PRODUCT_X_W-1:0]     product_x,
  input  logic [PRODUCT_G_W+PRODUCT_X_W-1:0] product,
  output logic signed [INTEGRAL_WORD_W-1:0] integral_word,
  output logic signed [FAST_W-1:0]   y
);

  localparam int SUM_W = INTEGRAL_W + 4;

  // every gear coefficient is one or two powers of two, so a coefficient times a value is one adder
  function automatic int upper_shift(input int coefficient);
    upper_shift = 0;
    for (int shift = 0; shift <= COEF_FRAC; shift++)
      if (((coefficient >> shift) & 1) == 1)
        upper_shift = shift;
  endfunction

  function automatic int lower_shift(input int coefficient);
    lower_shift = -1;
    for (int shift = COEF_FRAC; shift >= 0; shift--)
      if (((coefficient >> shift) & 1) == 1 && shift != upper_shift(coefficient))
        lower_shift = shift;
  endfunction

  function automatic logic signed [SUM_W-1:0] term(input logic signed [SUM_W-1:0] value, input int shift);
    term = shift < 0 ? '0 : value <<< shift;
  endfunction

  function automatic logic signed [SUM_W-1:0] times(input logic signed [SUM_W-1:0] value, input logic [1:0] index,
                                                    input int first, input int second, input int third);
    logic signed [SUM_W-1:0] upper;
    logic signed [SUM_W-1:0] lower;
    case (index)
      2'd0: begin
        upper = term(value, upper_shift(first));
        lower = term(value, lower_shift(first));
      end
      2'd1: begin
        upper = term(value, upper_shift(second));
        lower = term(value, lower_shift(second));
      end
      default: begin
        upper = term(value, upper_shift(third));
        lower = term(value, lower_shift(third));
      end
    endcase
    times = upper + lower;
  endfunction

  function automatic logic signed [SUM_W-1:0] alpha(input logic signed [SUM_W-1:0] value, input logic [1:0] index);
    alpha = times(value, index, ALPHA_GEAR0, ALPHA_GEAR1, ALPHA_GEAR2);
  endfunction

  function automatic logic signed [SUM_W-1:0] rho(input logic signed [SUM_W-1:0] value, input logic [1:0] index);
    rho = times(value, index, RHO_GEAR0, RHO_GEAR1, RHO_GEAR2);
  endfunction

  // gains of the loop in fine codes, the products formed on the shared multiplier as FINE begins
  localparam int GAIN_SHIFT = GAIN_FRAC + COEF_FRAC - FAST_FRAC;
  localparam int ALPHA_MAX = ALPHA_GEAR0 > ALPHA_GEAR1 ? (ALPHA_GEAR0 > ALPHA_GEAR2 ? ALPHA_GEAR0 : ALPHA_GEAR2)
                           : (ALPHA_GEAR1 > ALPHA_GEAR2 ? ALPHA_GEAR1 : ALPHA_GEAR2);
  localparam int NEXT_W = $clog2((((2 ** GAIN_USED_W) - 1) * ALPHA_MAX >> GAIN_SHIFT) + 1);
  localparam int RECIP_SCALED_W = NEXT_W + RECIP_USED_W - RECIP_W;
  localparam int R_FRAC = 16;
  localparam int R_W = 21;
  localparam int D_FRAC = 12;
  localparam int D_W = GAIN_USED_W - GAIN_FRAC + D_FRAC;
  localparam int F_W = GAIN_USED_W - GAIN_FRAC + 20;

  logic [PRODUCT_G_W-1:0]    gain_loop;
  logic [R_W-1:0]            r_product;
  logic [D_W-1:0]            d_product;
  logic [F_W-1:0]            gf_product;
  logic [F_W-1:0]            f;
  logic [F_W-1:0]            f_next;
  logic [F_W-1:0]            whole_turn;

  assign gain_loop = gain >= GAIN_W'(2 ** GAIN_USED_W) ? '1 : gain[GAIN_USED_W-1:GAIN_USED_W-PRODUCT_G_W];

  logic [RECIP_USED_W-1:0] recip_used;
  assign recip_used = recip >= RECIP_W'(2 ** RECIP_USED_W) ? '1 : RECIP_USED_W'(recip);

  // operands: 1/P, the duty and the FCW fraction while preparing, then the realigned reference fraction
  assign product_request = prepare || realign;
  always_comb begin
    case (prepare_step)
      2'd0: product_x = PRODUCT_X_W'(recip_used >> 4);
      2'd1: product_x = PRODUCT_X_W'(duty);
      default: product_x = PRODUCT_X_W'(fcw_fraction);
    endcase
    if (realign)
      product_x = PRODUCT_X_W'(fraction_next);
  end

  // the reference fraction's product is kept as a running sum, G times the fraction in 2^-20
  assign whole_turn = F_W'(gain_loop) << 16;
  assign f_next = f + gf_product - (fraction_wrap ? whole_turn : '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_product <= '0;
      d_product <= '0;
      gf_product <= '0;
      f <= '0;
    end else begin
      if (prepare && prepare_step == 2'd0)
        r_product <= R_W'(product >> 8);
      if (prepare && prepare_step == 2'd1)
        d_product <= D_W'(product >> 8);
      if (prepare && prepare_step == 2'd2)
        gf_product <= F_W'(product);
      f <= realign ? F_W'(product) : f_next;
    end
  end

  // gains of the applied gear, registered a cycle ahead of the sample
  logic [1:0]                gear_applied;
  logic [NEXT_W-1:0]         gain_scaled;
  logic [RECIP_SCALED_W-1:0] recip_scaled;
  logic [NEXT_W-1:0]         duty_scaled;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear_applied <= 2'd0;
      gain_scaled <= '0;
      recip_scaled <= '0;
      duty_scaled <= '0;
    end else begin
      gear_applied <= gear;
      gain_scaled <= NEXT_W'(alpha(SUM_W'(gain_loop), gear) >> (GAIN_SHIFT - 4));
      recip_scaled <= RECIP_SCALED_W'(alpha(SUM_W'(r_product), gear) >> R_FRAC);
      duty_scaled <= NEXT_W'(alpha(SUM_W'(d_product), gear) >> D_FRAC);
    end
  end

  // integral path, fed by the registered exact phase error
  localparam logic signed [SUM_W-1:0] LIMIT = SUM_W'(64'sd1 <<< (13 + INTEGRAL_FRAC));

  logic signed [INTEGRAL_W-1:0] integral;
  logic signed [SUM_W-1:0]      integral_sum;
  logic signed [SUM_W-1:0]      shift_correction;
  logic signed [SUM_W-1:0]      z_wide;
  logic [1:0]                   applied_index;
  logic [1:0]                   gear_index;

  assign z_wide = SUM_W'(z);
  assign applied_index = gear_applied == 2'd3 ? 2'd2 : gear_applied;
  assign gear_index = gear == 2'd3 ? 2'd2 : gear;

  // a gear shift moves the change of the proportional term into the integral, so y does not jump
  assign shift_correction = gear != gear_applied ? alpha(z_wide, applied_index) - alpha(z_wide, gear_index) : '0;
  assign integral_sum = SUM_W'(integral) + rho(z_wide, applied_index) + shift_correction;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      integral <= '0;
    else if (!integrate)
      integral <= '0;
    else
      integral <= integral_sum > LIMIT ? INTEGRAL_W'(LIMIT)
                : integral_sum < -LIMIT ? INTEGRAL_W'(-LIMIT) : INTEGRAL_W'(integral_sum);
  end

  assign integral_word = INTEGRAL_WORD_W'(integral >>> INTEGRAL_FRAC);

  // everything known before the sample is summed first, so the capture-to-word path is one sum
  logic signed [FAST_W-1:0] settled;
  logic [SUM_W-1:0]         reference_product;

  assign reference_product = alpha(SUM_W'(f >> 8), applied_index);
  assign settled = $signed(FAST_W'(reference_product >> 12))
                 + FAST_W'(integral >>> (INTEGRAL_FRAC - FAST_FRAC))
                 + (FAST_W'(word_base) <<< FAST_FRAC)
                 + FAST_W'(1 << (FAST_FRAC - 1));

  // proportional path from the sample captured on the last falling edge
  logic signed [4:0] whole_periods;

  localparam int INDEX_W = $clog2(NT + 1);
  logic signed [NEXT_W+5:0]                 whole_product;
  logic [INDEX_W+RECIP_SCALED_W-1:0]        index_product;

  // the carry joins the count difference, so one product covers both
  assign whole_periods = 5'(count_difference) - 5'(carry);
  assign whole_product = whole_periods * $signed({1'b0, gain_scaled});
  assign index_product = edge_index * recip_scaled;
  assign y = settled
           + FAST_W'(whole_product)
           - (high_term ? $signed(FAST_W'(duty_scaled)) : '0)
           - $signed(FAST_W'(index_product));

endmodule
