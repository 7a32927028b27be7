`timescale 1ns / 1ps

module tb_filter;
  import cs_pkg::*;

  parameter int NT = 80;
  localparam real FREF_HZ = 50.0e6;
  localparam real GAIN = 256.0;

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic [NT-1:0] tdc_q;
  logic [7:0]    vpa_q;
  logic          vpa_sel;
  logic          reg_we = 1'b0;
  logic [5:0]    reg_addr = '0;
  logic [31:0]   reg_wdata = '0;
  logic [31:0]   reg_rdata;
  logic          bias_en;
  logic          bias_bypass;
  logic [5:0]    trim;
  logic [3:0]    tilt;
  logic [15:0]   coarse;
  logic [5:0]    medium_code;
  logic [6:0]    fine;
  logic          vpa_rst_n;
  logic [9:0]    status;

  int failures = 0;
  int checked = 0;

  always #10 clk = !clk;

  catch_step_ctrl #(.NT(NT)) dut (.*);

  cs_ckv_model #(.NT(NT)) model (
    .fref(clk),
    .coarse,
    .medium_code,
    .fine,
    .tdc_q,
    .vpa_q,
    .vpa_sel
  );

  `include "cs_bus.svh"

  function automatic int alpha_of(input int gear);
    return gear == 0 ? ALPHA_GEAR0 : gear == 1 ? ALPHA_GEAR1 : ALPHA_GEAR2;
  endfunction

  function automatic int rho_of(input int gear);
    return gear == 0 ? RHO_GEAR0 : gear == 1 ? RHO_GEAR1 : RHO_GEAR2;
  endfunction

  function automatic int word();
    return 32 * int'(medium_code) + int'(fine);
  endfunction

  function automatic longint phe_raw();
    return longint'(dut.phe);
  endfunction

  function automatic longint codes_of(input longint phe);
    return (phe * longint'(GAIN * 256.0)) >>> (PHE_FRAC + GAIN_FRAC - CODES_FRAC);
  endfunction

  task automatic expect_near(input string name, input real got, input real expected, input real tolerance);
    checked++;
    if (got - expected > tolerance || expected - got > tolerance) begin
      $display("%s: %f, expected %f", name, got, expected);
      failures++;
    end
  endtask

  // FINE at FCW 18 on a DCO exactly at 900 MHz, so PHE settles at zero
  task automatic settle(input int pinned_gear, input bit open_loop, input int gear_hold);
    rst_n = 1'b0;
    model.open_loop = open_loop;
    model.open_hz = 900.0e6;
    model.base_hz = 250.0e6;
    model.step_hz = 50.0e6;
    model.kick = 0.0;
    model.shift = 0.0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    write_register(ADDR_P_REF, fixed(1.0 / (FREF_HZ * model.stage_s), P_REF_FRAC));
    write_register(ADDR_COARSE_STEP, fixed(512.0 / GAIN, STEP_FRAC));
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    write_register(ADDR_PRESET, 32'd13 | (32'd32 << 8) | (32'd64 << 16));
    write_register(ADDR_HOLD, {8'd16, 8'(gear_hold), 8'd8, 8'd4});
    write_register(ADDR_GEAR_HOLD, pinned_gear >= 0 ? 32'(4 | pinned_gear) : 32'd0);
    wait_not_busy();
    write_register(ADDR_CTRL, 32'b1_11_1_1);
    repeat (12) @(posedge clk);
  endtask

  // an impulse on one sample: the proportional step one cycle after capture, the integral two cycles later
  task automatic impulse(input int gear);
    int base;
    int words[6];
    longint phe;
    longint integral_before;
    longint integral_after;
    string name;

    name = $sformatf("impulse_gear%0d", gear);
    settle(gear, 1'b1, 16);
    base = word();
    if (dut.loop_filter.integral != 0 || phe_raw() != 0) begin
      $display("%s: not settled, integral %0d, PHE %0d", name, dut.loop_filter.integral, phe_raw());
      failures++;
    end

    // the kick lands on the sample of the next rising edge; its PHE is registered a cycle later, and the word
    // and the integral follow that register on the next falling edge
    @(negedge clk);
    #1;
    model.kick = 0.375;
    @(posedge clk);
    for (int i = 1; i < 6; i++) begin
      @(posedge clk);
      #1;
      words[i] = word();
      if (i == LOOP_DELAY - 1) begin
        phe = phe_raw();
        integral_before = dut.loop_filter.integral;
      end
      if (i == LOOP_DELAY)
        integral_after = dut.loop_filter.integral;
    end

    for (int i = 1; i < LOOP_DELAY; i++)
      expect_near($sformatf("%s word %0d cycles after the impulse", name, i), words[i], base, 0.0);
    expect_near({name, " proportional step"}, words[LOOP_DELAY] - base,
                real'(alpha_of(gear)) / 4096.0 * GAIN * real'(phe) / 1024.0, 1.0);
    expect_near({name, " word after the step"}, words[LOOP_DELAY + 1],
                base + $floor(real'(integral_after) / real'(64'd1 << INTEGRAL_FRAC) + 0.5), 0.0);
    expect_near({name, " integral before"}, real'(integral_before), 0.0, 0.0);
    expect_near({name, " integral step"}, real'(integral_after),
                real'(codes_of(phe) * longint'(rho_of(gear))), 0.0);
    expect_near({name, " PHE of the impulse"}, real'(phe) / 1024.0, 0.375, 2.0 / 55.0);
    $display("%s: alpha %0d/4096 rho %0d/4096 step %0d codes", name, alpha_of(gear), rho_of(gear),
             words[LOOP_DELAY] - base);
  endtask

  // the impulse reaches the DCO phase LOOP_DELAY samples after it
  task automatic delay();
    real free[8];
    real kicked[8];
    real moved;

    settle(0, 1'b0, 16);
    #1;
    for (int i = 0; i < 8; i++) begin
      @(posedge clk);
      #3;
      free[i] = model.sample_theta;
    end
    settle(0, 1'b0, 16);
    #1;
    model.kick = 0.375;
    for (int i = 0; i < 8; i++) begin
      @(posedge clk);
      #3;
      kicked[i] = model.sample_theta;
    end
    for (int i = 1; i < 8; i++) begin
      moved = (kicked[i] - kicked[0]) - (free[i] - free[0]) - 0.375;
      if (moved > 1.0e-6 || moved < -1.0e-6) begin
        expect_near("loop delay", i, LOOP_DELAY, 0.0);
        $display("loop delay: first phase change %0d samples after the impulse", i);
        return;
      end
    end
    $display("loop delay: no phase change");
    failures++;
  endtask

  // a constant PHE through both gear shifts: the word only follows the integral ramp
  task automatic shifts();
    int previous;
    int now;
    int previous_gear;
    int shifts_seen;
    real ramp;

    settle(-1, 1'b1, 16);
    #1;
    model.shift = 0.25;
    repeat (4) @(posedge clk);
    #1;
    previous = word();
    previous_gear = int'(dut.loop_filter.gear_applied);
    shifts_seen = 0;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk);
      #1;
      now = word();
      ramp = real'(rho_of(previous_gear)) / 4096.0 * real'(codes_of(phe_raw())) / 256.0;
      expect_near($sformatf("shift cycle %0d gear %0d word step", cycle, previous_gear),
                  now - previous, ramp, 1.5);
      if (int'(dut.loop_filter.gear_applied) != previous_gear)
        shifts_seen++;
      previous = now;
      previous_gear = int'(dut.loop_filter.gear_applied);
    end
    expect_near("gear shifts seen", shifts_seen, 2, 0.0);
    expect_near("final gear", int'(dut.loop_filter.gear_applied), 2, 0.0);
    expect_near("constant PHE", real'(phe_raw()) / 1024.0, 0.25, 2.0 / 55.0);
  endtask

  // each coefficient is a sum of at most two powers of two
  task automatic coefficients();
    for (int gear = 0; gear < 3; gear++) begin
      expect_near($sformatf("alpha %0d bits", gear), $countones(alpha_of(gear)) <= 2, 1, 0.0);
      expect_near($sformatf("rho %0d bits", gear), $countones(rho_of(gear)) <= 2, 1, 0.0);
    end
    expect_near("alpha order", alpha_of(0) > alpha_of(1) && alpha_of(1) > alpha_of(2), 1, 0.0);
  endtask

  initial begin
    coefficients();
    for (int gear = 0; gear < 3; gear++)
      impulse(gear);
    delay();
    shifts();
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_filter failed");
    $finish;
  end

endmodule
