`timescale 1ns / 1ps

module tb_hop;
  import cs_pkg::*;

  localparam int NT = 80;
  localparam real FREF_HZ = 50.0e6;
  localparam real TOLERANCE_HZ = 300.0e3;
  localparam int WINDOW = 10;
  localparam int START_LIMIT = 600;
  localparam int HOP_CYCLES = 400;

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

  // oscillator and TDC fitted at the corner, from the file that corner.py writes
  real code_hz[17];
  real medium_hz;
  real fine_hz;
  real stage_s;
  int  c_mid;
  real step_fcw;
  real cfw;

  task automatic read_fit();
    string path;
    int fd;
    int got;
    if (!$value$plusargs("fit=%s", path)) begin
      $display("no +fit file given");
      $fatal(1, "tb_hop failed");
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("cannot open %s", path);
      $fatal(1, "tb_hop failed");
    end
    got = 0;
    for (int n = 0; n < 17; n++)
      got += $fscanf(fd, "%f", code_hz[n]);
    got += $fscanf(fd, "%f", medium_hz);
    got += $fscanf(fd, "%f", fine_hz);
    got += $fscanf(fd, "%f", stage_s);
    got += $fscanf(fd, "%d", c_mid);
    got += $fscanf(fd, "%f", step_fcw);
    got += $fscanf(fd, "%f", cfw);
    $fclose(fd);
    if (got != 23 || c_mid < 1 || c_mid > 15 || stage_s <= 0.0 || fine_hz <= 0.0 || medium_hz <= 0.0) begin
      $display("%s: unreadable fit (%0d values)", path, got);
      $fatal(1, "tb_hop failed");
    end
  endtask

  function automatic int thermometer(input logic [15:0] bits);
    thermometer = 0;
    for (int i = 0; i < 16; i++)
      thermometer += int'(bits[i]);
  endfunction

  function automatic real slope(input int code);
    if (code == 0)
      return code_hz[1] - code_hz[0];
    if (code == 16)
      return code_hz[16] - code_hz[15];
    return (code_hz[code + 1] - code_hz[code - 1]) / 2.0;
  endfunction

  // the banks share the control mirror, so the medium and fine steps follow the local coarse step
  function automatic real fitted_hz(input int code, input int medium_word, input int fine_word);
    real scale;
    scale = slope(code) / slope(c_mid);
    return code_hz[code] + scale * (medium_hz * (real'(medium_word) - 32.0) + fine_hz * (real'(fine_word) - 64.0));
  endfunction

  // the bias filter's opening: the unit current drifts by drift_shift with drift_tau_s from drift_start
  real drift_shift = 0.0;
  real drift_tau_s = 40.0e-6;
  real drift_scale = 1.0;
  realtime drift_start = -1.0;
  always @(posedge clk)
    if (drift_start >= 0.0)
      drift_scale = 1.0 + drift_shift * (1.0 - $exp(-($realtime - drift_start) * 1.0e-9 / drift_tau_s));

  bit fitted = 1'b0;
  always @(coarse or medium_code or fine or fitted or drift_scale)
    if (fitted)
      model.open_hz = fitted_hz(thermometer(coarse), int'(medium_code), int'(fine)) * drift_scale;

  // mean frequency over the last ten reference cycles, from the sampled phase
  real history[$];
  always @(posedge clk) begin
    #(model.fref_d_s * 1.0e9);
    history.push_back(model.sample_theta);
    if (history.size() > WINDOW + 1)
      void'(history.pop_front());
  end

  function automatic real recent_frequency();
    if (history.size() < WINDOW + 1)
      return 0.0;
    return (history[WINDOW] - history[0]) * FREF_HZ / real'(WINDOW);
  endfunction

  function automatic bit near(input real fcw);
    return recent_frequency() > fcw * FREF_HZ - TOLERANCE_HZ && recent_frequency() < fcw * FREF_HZ + TOLERANCE_HZ;
  endfunction

  // time from the FCW write until the ten-cycle mean frequency stays within 300 kHz to the end
  task automatic hop(input string name, input real fcw, output real settle_us);
    realtime written;
    realtime entered;
    bit held;
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    written = $realtime;
    held = 1'b0;
    entered = 0.0;
    for (int cycle = 0; cycle < HOP_CYCLES; cycle++) begin
      @(posedge clk);
      #(model.fref_d_s * 1.0e9 + 0.01);
      if (near(fcw) && !held) begin
        held = 1'b1;
        entered = $realtime;
      end else if (!near(fcw)) begin
        held = 1'b0;
      end
    end
    if (!held) begin
      $display("%s: not within 300 kHz of %0.1f MHz after %0d cycles (%0.3f MHz)", name,
               fcw * FREF_HZ / 1.0e6, HOP_CYCLES, recent_frequency() / 1.0e6);
      failures++;
      settle_us = real'(HOP_CYCLES) / FREF_HZ * 1.0e6;
    end else begin
      settle_us = (entered - written) * 1.0e-3;
      $display("%s: within 300 kHz after %0.3f us, mode %0d gear %0d, words %0d %0d %0d", name, settle_us,
               status[1:0], status[3:2], thermometer(coarse), medium_code, fine);
    end
  endtask

  // acquisition at FCW from the run write while the drift runs, judged from the first lock over five time
  // constants: the largest phase error, the cycles out of FINE and the cycles without the locked flag
  task automatic drift_run(input real fcw);
    int cycles;
    int locked_at;
    int out_of_fine;
    int unlocked;
    real phe_ui;
    real phe_max;
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    wait_not_busy();
    write_register(ADDR_CTRL, 32'b0_01_1_1);
    drift_start = $realtime;
    cycles = int'($ceil(5.0 * drift_tau_s * FREF_HZ));
    locked_at = -1;
    out_of_fine = 0;
    unlocked = 0;
    phe_max = 0.0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(posedge clk);
      if (locked_at < 0 && status[4])
        locked_at = cycle;
      if (locked_at >= 0) begin
        phe_ui = real'(dut.phe) / real'(1 << PHE_FRAC);
        if (phe_ui > phe_max) phe_max = phe_ui;
        if (-phe_ui > phe_max) phe_max = -phe_ui;
        if (status[1:0] != 2'd3) out_of_fine++;
        if (!status[4]) unlocked++;
      end
    end
    if (locked_at < 0 || locked_at > START_LIMIT) begin
      $display("drift: no lock at %0.1f MHz within %0d cycles of the run write (locked at %0d)",
               fcw * FREF_HZ / 1.0e6, START_LIMIT, locked_at);
      failures++;
    end
    $display("drift: %0.3f %% with %0.1f us from the run write, locked at cycle %0d, words %0d %0d %0d at the end",
             100.0 * drift_shift, drift_tau_s * 1.0e6, locked_at, thermometer(coarse), medium_code, fine);
    $display("drift_lock_cycle = %0d", locked_at);
    if (locked_at >= 0) begin
      $display("drift_phe_max_ui = %0.5f", phe_max);
      $display("drift_out_of_fine_cycles = %0d", out_of_fine);
      $display("drift_unlocked_cycles = %0d", unlocked);
    end
    $display("failures = %0d", failures);
  endtask

  real up_us;
  real down_us;
  real low_fcw = 9.0;
  real high_fcw = 18.0;

  initial begin
    int locked_at;

    read_fit();
    if ($value$plusargs("low=%f", low_fcw)) $display("low FCW %0.4f", low_fcw);
    if ($value$plusargs("high=%f", high_fcw)) $display("high FCW %0.4f", high_fcw);
    model.open_loop = 1'b1;
    model.stage_s = stage_s;
    fitted = 1'b1;

    // calibration results as the registers hold them, then acquisition at the low FCW
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    write_register(ADDR_P_REF, fixed(1.0 / (FREF_HZ * stage_s), P_REF_FRAC));
    write_register(ADDR_COARSE_STEP, fixed(step_fcw, STEP_FRAC));
    write_register(ADDR_CFW, fixed(cfw, FCW_FRAC));
    write_register(ADDR_C_MID, 32'(c_mid));
    write_register(ADDR_MEDIUM_RATIO, 32'($rtoi(medium_hz / fine_hz + 0.5)));
    wait_not_busy();
    if ($value$plusargs("drift=%f", drift_shift)) begin
      if (!$value$plusargs("tau_us=%f", drift_tau_s) || drift_tau_s <= 0.0) begin
        $display("a drift needs a positive +tau_us");
        $fatal(1, "tb_hop failed");
      end
      drift_tau_s = drift_tau_s * 1.0e-6;
      drift_run(high_fcw);
      $finish;
    end
    write_register(ADDR_FCW, fixed(low_fcw, FCW_FRAC));
    wait_not_busy();
    write_register(ADDR_CTRL, 32'b0_01_1_1);
    locked_at = -1;
    for (int cycle = 0; cycle < START_LIMIT; cycle++) begin
      @(posedge clk);
      if (status[4] && status[3:2] == 2'd2 && near(low_fcw)) begin
        locked_at = cycle;
        break;
      end
    end
    if (locked_at < 0) begin
      $display("start: status %h, %0.3f MHz, no lock at %0.1f MHz within %0d cycles", status,
               recent_frequency() / 1.0e6, low_fcw * FREF_HZ / 1.0e6, START_LIMIT);
      failures++;
    end else begin
      $display("start: locked at %0.1f MHz after %0d cycles", low_fcw * FREF_HZ / 1.0e6, locked_at);
    end
    repeat (50) @(posedge clk);

    hop("hop_up", high_fcw, up_us);
    hop("hop_down", low_fcw, down_us);

    $display("hop_up_us = %0.4f", up_us);
    $display("hop_down_us = %0.4f", down_us);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
