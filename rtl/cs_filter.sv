`timescale 1ns / 1ps

module cs_filter
  import cs_pkg::*;
(
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       integrate,
  input  logic                       hold,
  input  logic [1:0]                 gear,
  input  logic signed [CODES_W-1:0]  z,
  input  logic signed [11:0]         word_base,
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

  logic [1:0]              gear_applied;
  logic [1:0]              applied_index;
  logic [1:0]              gear_index;
  logic signed [SUM_W-1:0] z_wide;
  logic signed [SUM_W-1:0] proportional;

  assign z_wide = SUM_W'(z);
  assign applied_index = gear_applied == 2'd3 ? 2'd2 : gear_applied;
  assign gear_index = gear == 2'd3 ? 2'd2 : gear;
  assign proportional = alpha(z_wide, applied_index);

  // integral, with a gear shift's change of the proportional term moved into it so that y does not jump
  localparam logic signed [SUM_W-1:0] LIMIT = SUM_W'(64'sd1 <<< (13 + INTEGRAL_FRAC));

  logic signed [INTEGRAL_W-1:0] integral;
  logic signed [SUM_W-1:0]      integral_sum;
  logic signed [SUM_W-1:0]      shift_correction;

  assign shift_correction = gear != gear_applied ? proportional - alpha(z_wide, gear_index) : '0;
  assign integral_sum = SUM_W'(integral) + rho(z_wide, applied_index) + shift_correction;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear_applied <= 2'd0;
      integral <= '0;
    end else begin
      gear_applied <= gear;
      // the multiplier is lent for a cycle after an FCW write, and the hop follows
      if (!integrate)
        integral <= '0;
      else if (hold)
        integral <= integral;
      else
        integral <= integral_sum > LIMIT ? INTEGRAL_W'(LIMIT)
                  : integral_sum < -LIMIT ? INTEGRAL_W'(-LIMIT) : INTEGRAL_W'(integral_sum);
    end
  end

  assign integral_word = INTEGRAL_WORD_W'(integral >>> INTEGRAL_FRAC);

  // fine word from the registered phase error: alpha times its codes, the integral and the word's base
  localparam int CODES_SHIFT = CODES_FRAC + COEF_FRAC - FAST_FRAC;

  assign y = FAST_W'(proportional >>> CODES_SHIFT)
           + FAST_W'(integral >>> (INTEGRAL_FRAC - FAST_FRAC))
           + (FAST_W'(word_base) <<< FAST_FRAC)
           + FAST_W'(1 << (FAST_FRAC - 1));

endmodule
