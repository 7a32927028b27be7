`timescale 1ns / 1ps

// the logic runs on the falling FREF edge through one inversion at the root of its clock
module cs_clock_root (
  input  logic fref,
  output logic clk
);

`ifdef SYNTHESIS
  sg13g2_inv_4 root (.A(fref), .Y(clk));
`else
  assign clk = !fref;
`endif

endmodule
