`timescale 1ns / 1ps

module flow_activity;

  // ports of the logic under the loop testbench, for the power report
  initial begin
    $dumpfile("activity.vcd");
    $dumpvars(1, tb_loop.dut);
  end

endmodule
