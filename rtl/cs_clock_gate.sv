`timescale 1ns / 1ps

// latch-based clock gate, enable taken while the clock is low; the gate is open through reset, so the
// registers behind it reset on a clock edge even when the reset level was there from the start
module cs_clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  output logic gated
);

  logic open;
  assign open = enable || !rst_n;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.CLK(clk), .GATE(open), .GCLK(gated));
`else
  logic open_latched;

  // an unknown enable opens no gate in simulation, as an unknown condition skips an if
  always_latch
    if (!clk)
      open_latched = open === 1'b1;

  assign gated = clk && open_latched;
`endif

endmodule
