`timescale 1ns / 1ps

// shared shift-and-add multiplier and restoring divider, one bit a cycle
module cs_serial #(
  parameter int W = 24
) (
  input  logic           clk,
  input  logic           rst_n,
  input  logic           start,
  input  logic           divide,
  // multiply: a times b; divide: {c, b} over a, with c under a or the quotient saturates
  input  logic [W-1:0]   a,
  input  logic [W-1:0]   b,
  input  logic [W-1:0]   c,
  output logic           busy,
  output logic           done,
  output logic [2*W-1:0] product,
  output logic [W-1:0]   quotient
);

  localparam int COUNT_W = $clog2(W + 1);

  logic [W-1:0]       operand;
  logic [W-1:0]       high;
  logic [W-1:0]       low;
  logic [COUNT_W-1:0] count;
  logic               dividing;
  logic               overflow;

  // one adder serves both: high + operand, or the shifted remainder less the operand
  logic [W:0] left;
  logic [W:0] right;
  logic [W+1:0] sum;
  logic       fits;

  assign left = dividing ? {high, low[W-1]} : {1'b0, high};
  assign right = dividing ? ~{1'b0, operand} : (low[0] ? {1'b0, operand} : '0);
  assign sum = {1'b0, left} + {1'b0, right} + (W+2)'(dividing);
  assign fits = sum[W+1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      dividing <= 1'b0;
      overflow <= 1'b0;
      operand <= '0;
      high <= '0;
      low <= '0;
      count <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy <= 1'b1;
        dividing <= divide;
        overflow <= divide && c >= a;
        operand <= a;
        high <= divide ? c : '0;
        low <= b;
        count <= COUNT_W'(W);
      end else if (busy) begin
        if (dividing) begin
          high <= fits ? sum[W-1:0] : left[W-1:0];
          low <= {low[W-2:0], fits};
        end else begin
          {high, low} <= {sum[W:0], low[W-1:1]};
        end
        count <= count - 1'b1;
        if (count == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

  assign product = {high, low};
  assign quotient = overflow ? '1 : low;

endmodule
