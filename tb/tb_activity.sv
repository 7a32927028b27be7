`timescale 1ns / 1ps

module tb_activity;
  import cs_pkg::*;

  localparam int NT = 80;
  localparam int COLD_START_LIMIT = 16000;
  localparam int LOCK_LIMIT = 600;
  localparam int LOCKED_CYCLES = 250;

  logic clk = 1'b0;
  logic model_fref;

  always #10 clk = !clk;
  assign model_fref = clk;

  `include "cs_fitted.svh"

  int failures = 0;
  int window = 0;

  // no parameter, so that the routed netlist can stand in for the RTL
  catch_step_ctrl dut (.*);

  `include "cs_bus.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_lock(input string name);
    int taken;
    taken = -1;
    for (int cycle = 0; cycle < LOCK_LIMIT; cycle++) begin
      @(posedge clk);
      window++;
      if (status[4] && status[3:2] == 2'd2) begin
        taken = cycle;
        break;
      end
    end
    if (taken < 0)
      failures++;
    $display("%s: %s after %0d cycles, status %h", name, taken < 0 ? "no lock" : "locked", taken, status);
  endtask

  task automatic hold_locked();
    repeat (LOCKED_CYCLES) begin
      @(posedge clk);
      window++;
      if (!status[4])
        failures++;
    end
  endtask

  task automatic hop(input string name, input real fcw);
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    window += 2;

    // the lock flag drops as the new acquisition starts
    for (int cycle = 0; cycle < 8 && status[4]; cycle++) begin
      @(posedge clk);
      window++;
    end
    if (status[4])
      failures++;
    wait_lock(name);
    hold_locked();
  endtask

  // cold start at the typical fit, then the activity window over a lock and two hops
  initial begin
    string vcd;
    logic [31:0] value;
    int taken;

    `include "fit_tt_25C_1v20.svh"
    cycles(4);
    rst_n <= 1'b1;
    cycles(2);
    write_register(ADDR_FCW, fixed(13.0, FCW_FRAC));
    start_up(taken, value);
    if (taken < 0 || value != 32'd4)
      failures++;
    $display("cold_start: sequencer state %0d after %0d cycles", value, taken);
    wait_lock("lock_13.0");

    window = 0;
    if ($value$plusargs("vcd=%s", vcd)) begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
    end
    hold_locked();
    hop("hop_13.37", 13.37);
    hop("hop_13.0", 13.0);
    $dumpoff;

    $display("activity_cycles = %0d", window);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
