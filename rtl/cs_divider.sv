`timescale 1ns / 1ps

module cs_divider #(
  parameter int NUMERATOR_W = 32,
  parameter int DENOMINATOR_W = 16,
  parameter int QUOTIENT_W = 24,
  parameter logic [QUOTIENT_W-1:0] QUOTIENT_RESET = '0
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [NUMERATOR_W-1:0]   numerator,
  input  logic [DENOMINATOR_W-1:0] denominator,
  output logic                     busy,
  output logic [QUOTIENT_W-1:0]    quotient
);

  localparam int COUNT_W = $clog2(NUMERATOR_W + 1);

  logic [NUMERATOR_W-1:0]   dividend;
  logic [NUMERATOR_W-2:0]   partial;
  logic [DENOMINATOR_W-1:0] divisor;
  logic [DENOMINATOR_W-1:0] remainder;
  logic [COUNT_W-1:0]       count;
  logic [DENOMINATOR_W:0]   shifted;
  logic                     fits;
  logic [NUMERATOR_W-1:0]   result;

  assign shifted = {remainder[DENOMINATOR_W-1:0], dividend[NUMERATOR_W-1]};
  assign fits = shifted >= {1'b0, divisor};
  assign result = {partial[NUMERATOR_W-2:0], fits};

  // restoring division, one quotient bit a cycle
  always_ff @(negedge clk) begin
    if (!rst_n) begin
      busy <= 1'b0;
      dividend <= '0;
      partial <= '0;
      divisor <= '0;
      remainder <= '0;
      count <= '0;
      quotient <= QUOTIENT_RESET;
    end else if (start) begin
      busy <= 1'b1;
      dividend <= numerator;
      partial <= '0;
      divisor <= denominator;
      remainder <= '0;
      count <= COUNT_W'(NUMERATOR_W);
    end else if (busy) begin
      dividend <= dividend << 1;
      remainder <= DENOMINATOR_W'(fits ? shifted - {1'b0, divisor} : shifted);
      partial <= result[NUMERATOR_W-2:0];
      count <= count - 1'b1;
      if (count == 1) begin
        busy <= 1'b0;
        // a zero divisor or an oversized result saturates
        if (divisor == 0 || (|(result >> QUOTIENT_W)))
          quotient <= '1;
        else
          quotient <= QUOTIENT_W'(result);
      end
    end
  end

endmodule
