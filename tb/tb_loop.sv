`timescale 1ns / 1ps

module tb_loop;
  import cs_pkg::*;

  parameter int NT = 80;
  localparam real FREF_HZ = 50.0e6;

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

  `include "cs_trace.svh"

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

  // the model's mean frequency over the last ten samples
  real history[$];
  always @(posedge clk) begin
    #(model.fref_d_s * 1.0e9);
    history.push_back(model.sample_theta);
    if (history.size() > 11)
      void'(history.pop_front());
  end

  function automatic real recent_frequency();
    if (history.size() < 11)
      return 0.0;
    return (history[10] - history[0]) * FREF_HZ / 10.0;
  endfunction

  function automatic real phe_ui(input logic [31:0] value);
    return real'($signed(value)) / 1024.0;
  endfunction

  task automatic start(input real base_hz, input real step_hz, input real calibrated_step,
                       input real cfw);
    rst_n = 1'b0;
    model.base_hz = base_hz;
    model.step_hz = step_hz;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    write_register(ADDR_P_REF, fixed(1.0 / (FREF_HZ * model.stage_s), P_REF_FRAC));
    write_register(ADDR_COARSE_STEP, fixed(calibrated_step, STEP_FRAC));
    write_register(ADDR_CFW, fixed(cfw, FCW_FRAC));
    write_register(ADDR_C_MID, 32'd8);
    wait_not_busy();
  endtask

  // without the start-up bit the bias filter's bypass is open from the first running cycle
  int running_cycles = 0;
  int bypass_closed_cycles = 0;

  always @(posedge clk)
    if (rst_n && dut.run) begin
      running_cycles++;
      if (bias_bypass !== 1'b0)
        bypass_closed_cycles++;
    end

  // |PHE| under 0.1 UI for ten cycles, mean frequency within 300 kHz
  task automatic expect_lock(input string name, input real fcw, input int limit, output int cycles);
    logic [31:0] value;
    int run;
    run = 0;
    cycles = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clk);
      read_register(ADDR_PHE, value);
      run = (phe_ui(value) > -0.1 && phe_ui(value) < 0.1) ? run + 1 : 0;
      if (run >= 10 && history.size() == 11
          && recent_frequency() > fcw * FREF_HZ - 300.0e3
          && recent_frequency() < fcw * FREF_HZ + 300.0e3) begin
        cycles = cycle;
        break;
      end
    end
    if (cycles < 0) begin
      $display("%s: no lock within %0d cycles (last PHE %f UI, frequency %f MHz)",
               name, limit, phe_ui(value), recent_frequency() / 1.0e6);
      failures++;
    end else begin
      $display("%s: locked after %0d cycles, frequency error %0.1f kHz",
               name, cycles, (recent_frequency() - fcw * FREF_HZ) / 1.0e3);
    end
  endtask

  // FINE from preset words, gear 0 held, 0.25 UI phase offset
  task automatic fine_start(input string name, input real fcw, input int preset_coarse,
                            input int preset_medium);
    logic [31:0] value;
    int cycles;
    real first;

    start(257.0e6, 50.0e6, 1.0, 13.14);
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    write_register(ADDR_PRESET, 32'(preset_coarse) | (32'(preset_medium) << 8) | (32'd64 << 16));
    write_register(ADDR_GEAR_HOLD, 32'b100);
    write_register(ADDR_PHASE_OFFSET, fixed(0.25, PHE_FRAC) & 32'h3FFFF);
    wait_not_busy();
    write_register(ADDR_CTRL, 32'b1_11_1_1);

    // the first aligned sample shows the offset, three cycles after the realignment
    for (int i = 0; i < 20; i++) begin
      @(posedge clk);
      if (dut.realign)
        break;
    end
    repeat (3) @(posedge clk);
    read_register(ADDR_PHE, value);
    first = phe_ui(value);
    if (first < 0.19 || first > 0.31) begin
      $display("%s: first PHE %f UI, expected 0.25", name, first);
      failures++;
    end

    expect_lock(name, fcw, 300, cycles);
    read_register(ADDR_STATUS, value);
    if (value[3:2] != 2'd0 || value[1:0] != MODE_FINE) begin
      $display("%s: status %h, expected FINE in gear 0", name, value);
      failures++;
    end
  endtask

  // manual words drive the banks from the write on, before run
  task automatic idle_preset(input string name);
    start(250.0e6, 50.0e6, 1.0, 13.0);
    write_register(ADDR_PRESET, 32'd11 | (32'd40 << 8) | (32'd20 << 16));
    repeat (2) @(posedge clk);
    if (coarse != 16'h00FF || medium_code != 6'd32 || fine != 7'd64) begin
      $display("%s: words %h %0d %0d moved without manual preset", name, coarse, medium_code, fine);
      failures++;
    end

    write_register(ADDR_CTRL, 32'b1_11_0_1);
    repeat (2) @(posedge clk);
    if (coarse != 16'h07FF || medium_code != 6'd40 || fine != 7'd20 || status[1:0] != MODE_IDLE) begin
      $display("%s: words %h %0d %0d, mode %0d after the manual preset", name, coarse, medium_code, fine,
               status[1:0]);
      failures++;
    end

    write_register(ADDR_PRESET, 32'd3 | (32'd10 << 8) | (32'd100 << 16));
    repeat (2) @(posedge clk);
    if (coarse != 16'h0007 || medium_code != 6'd10 || fine != 7'd100) begin
      $display("%s: words %h %0d %0d after a second preset", name, coarse, medium_code, fine);
      failures++;
    end else begin
      $display("%s: preset words on the banks before run", name);
    end
  endtask

  // transfers seen while watched
  bit watch_transfers = 1'b0;
  int transfers_seen = 0;
  always @(posedge clk)
    if (watch_transfers && (dut.medium_up || dut.medium_down))
      transfers_seen++;

  // reference cycles since reset, for lock times counted from the run write
  int cycle_count = 0;
  int run_written = 0;
  always @(posedge clk)
    cycle_count++;

  // the settling run lasts 30 cycles and writes run on cycle 2, and four cycles are kept in reserve
  localparam int LOCK_BUDGET = 24;

  // FINE start on a DCO that sits exactly on FCW 18 at the preset words, so only the 0.25 UI offset is left
  task automatic fine_entry(input string name, input bit manual, input int realign_expected);
    logic [31:0] value;
    int fine_cycle;
    int realign_cycle;
    int cycles;
    int total;
    real kick;
    real sum;
    real worst;
    real error;

    start(250.0e6, 50.0e6, 1.0, 13.0);
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    write_register(ADDR_GEAR_HOLD, 32'b100);
    write_register(ADDR_PHASE_OFFSET, fixed(0.25, PHE_FRAC) & 32'h3FFFF);
    if (manual) begin
      write_register(ADDR_PRESET, 32'd13 | (32'd32 << 8) | (32'd64 << 16));
      write_register(ADDR_CTRL, 32'b1_11_0_1);
    end
    wait_not_busy();
    write_register(ADDR_CTRL, manual ? 32'b1_11_1_1 : 32'b0_11_1_1);
    #1;
    run_written = cycle_count - 1;

    // words held at the preset until the cycle after the realignment
    transfers_seen = 0;
    watch_transfers = 1'b1;
    fine_cycle = -1;
    realign_cycle = -1;
    for (int cycle = 0; cycle < 12 && realign_cycle < 0; cycle++) begin
      @(posedge clk);
      if (fine_cycle < 0 && status[1:0] == MODE_FINE)
        fine_cycle = cycle;
      if (dut.realign)
        realign_cycle = cycle;
      if (fine_cycle >= 0 && (coarse != 16'h1FFF || medium_code != 6'd32 || fine != 7'd64)) begin
        $display("%s: words %h %0d %0d moved before the realignment", name, coarse, medium_code, fine);
        failures++;
      end
    end
    if (fine_cycle < 0 || realign_cycle - fine_cycle != realign_expected) begin
      $display("%s: realigned %0d cycles into FINE, expected %0d", name, realign_cycle - fine_cycle,
               realign_expected);
      failures++;
    end

    // the first word answers 0.25 UI, less up to one TDC step of decode, LOOP_DELAY - 1 cycles after the
    // realignment, since it follows the registered phase error of the first aligned sample
    for (int cycle = 0; cycle < LOOP_DELAY - 1; cycle++) begin
      @(posedge clk);
      if (fine != 7'd64) begin
        $display("%s: fine %0d %0d cycles after the realignment", name, fine, cycle);
        failures++;
      end
    end
    @(posedge clk);
    kick = real'(ALPHA_GEAR0) / 4096.0 * 512.0 * 0.25;
    if (real'(fine) - 64.0 > kick + 1.0 || real'(fine) - 64.0 < kick - 3.0) begin
      $display("%s: first fine word %0d, expected 64 + %0.1f", name, fine, kick);
      failures++;
    end

    expect_lock(name, 18.0, 40, cycles);
    total = cycle_count - run_written;
    if (cycles < 0 || total > LOCK_BUDGET) begin
      $display("%s: lock declared %0d cycles after run, budget %0d", name, total, LOCK_BUDGET);
      failures++;
    end

    // settled: mean PHE nulled and every ten-cycle mean frequency well inside the lock figure
    while (cycle_count - run_written < 60)
      @(posedge clk);
    sum = 0.0;
    worst = 0.0;
    for (int cycle = 0; cycle < 40; cycle++) begin
      @(posedge clk);
      read_register(ADDR_PHE, value);
      sum += phe_ui(value);
      error = recent_frequency() - 18.0 * FREF_HZ;
      worst = error > worst ? error : -error > worst ? -error : worst;
    end
    watch_transfers = 1'b0;
    if (transfers_seen != 0) begin
      $display("%s: %0d medium transfers", name, transfers_seen);
      failures++;
    end
    if (sum / 40.0 > 0.5 / 55.6 || sum / 40.0 < -0.5 / 55.6 || worst > 150.0e3) begin
      $display("%s: settled mean PHE %f UI, worst ten-cycle error %0.1f kHz", name, sum / 40.0, worst / 1.0e3);
      failures++;
    end
    $display("%s: realigned %0d cycles into FINE, locked %0d cycles after run, settled mean PHE %f UI, worst ten-cycle error %0.1f kHz",
             name, realign_cycle - fine_cycle, total, sum / 40.0, worst / 1.0e3);
  endtask

  // a slow 4 MHz drift in lock is handed from the fine word to the medium word once
  task automatic drift(input string name);
    logic [31:0] value;
    int medium_before;
    int fine_low;
    int fine_high;
    real worst;

    medium_before = int'(medium_code);
    fine_low = FINE_MAX;
    fine_high = 0;
    worst = 0.0;
    transfers_seen = 0;
    watch_transfers = 1'b1;
    for (int cycle = 0; cycle < 240; cycle++) begin
      @(posedge clk);
      if (cycle < 200)
        model.base_hz = model.base_hz + 20.0e3;
      read_register(ADDR_PHE, value);
      worst = phe_ui(value) > worst ? phe_ui(value) : -phe_ui(value) > worst ? -phe_ui(value) : worst;
      fine_low = int'(fine) < fine_low ? int'(fine) : fine_low;
      fine_high = int'(fine) > fine_high ? int'(fine) : fine_high;
    end
    watch_transfers = 1'b0;
    if (transfers_seen != 1 || int'(medium_code) != medium_before - 1 || worst >= 0.1
        || fine_low < FINE_TRANSFER_LOW - 8 || fine_high > FINE_TRANSFER_HIGH) begin
      $display("%s: %0d transfers, medium %0d from %0d, fine %0d to %0d, worst PHE %f UI", name,
               transfers_seen, medium_code, medium_before, fine_low, fine_high, worst);
      failures++;
    end else begin
      $display("%s: one transfer, fine %0d to %0d, worst PHE %f UI", name, fine_low, fine_high, worst);
    end
  endtask

  // acquisition from COARSE with a step 4 % off the reference, through every gear
  task automatic acquisition(input string name, input real fcw, input real cfw_error);
    logic [31:0] value;
    int cycles;
    int locked_at;

    start(253.0e6, 52.0e6, 1.04, (253.0e6 + 8.0 * 52.0e6) / FREF_HZ + cfw_error);
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    wait_not_busy();
    write_register(ADDR_CTRL, 32'b0_01_1_1);
    locked_at = -1;
    for (int cycle = 0; cycle < 150; cycle++) begin
      @(posedge clk);
      if (status[4]) begin
        locked_at = cycle;
        break;
      end
    end
    if (locked_at < 0 || status[3:2] != 2'd2) begin
      $display("%s: status %h, no lock in gear 2 within 150 cycles", name, status);
      failures++;
    end else begin
      $display("%s: locked in gear 2 after %0d cycles", name, locked_at);
    end
    expect_lock(name, fcw, 100, cycles);
  endtask

  // FCW 24 is refused and the loop stays where it was
  task automatic refused_write(input string name, input real fcw_before);
    logic [31:0] value;
    write_register(ADDR_STATUS, 32'hE0);
    write_register(ADDR_FCW, fixed(24.0, FCW_FRAC));
    repeat (4) @(posedge clk);
    read_register(ADDR_FCW, value);
    if (value != fixed(fcw_before, FCW_FRAC) || !status[5] || status[1:0] != MODE_FINE) begin
      $display("%s: FCW %h, status %h after writing 24.0", name, value, status);
      failures++;
    end else begin
      $display("%s: refused, range_fail set", name);
    end
  endtask

  // a DCO that jumps 80 MHz falls out of FINE, goes back to COARSE and locks again
  task automatic loss_of_lock(input string name, input real fcw);
    int cycles;
    bit left;
    model.base_hz = model.base_hz + 80.0e6;
    left = 1'b0;
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge clk);
      if (status[1:0] == MODE_COARSE) begin
        left = 1'b1;
        break;
      end
    end
    if (!left) begin
      $display("%s: still in mode %0d", name, status[1:0]);
      failures++;
    end
    for (cycles = 0; cycles < 300; cycles++) begin
      @(posedge clk);
      if (status[4] && status[3:2] == 2'd2)
        break;
    end
    if (cycles >= 300) begin
      $display("%s: status %h, no relock in gear 2", name, status);
      failures++;
    end else begin
      $display("%s: left FINE and locked again in gear 2 after %0d cycles", name, cycles);
    end
    expect_lock(name, fcw, 100, cycles);
  endtask

  // a DCO whose top code stays under the FCW: COARSE presses the rail, raises range_fail and stops
  task automatic out_of_range(input string name);
    int cycles;
    logic [31:0] value;

    // a preset beyond the top code is refused at the write
    start(50.0e6, 50.0e6, 1.0, 8.5);
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    repeat (2) @(posedge clk);
    read_register(ADDR_FCW, value);
    if (!status[5] || value != fixed(13.0, FCW_FRAC)) begin
      $display("%s: status %h, FCW %h after a preset of 18", name, status, value);
      failures++;
    end

    // a CFW that promises more than the DCO gives
    start(50.0e6, 50.0e6, 1.0, 10.6);
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    write_register(ADDR_CTRL, 32'b0_01_1_1);
    for (cycles = 0; cycles < 150; cycles++) begin
      @(posedge clk);
      if (status[5])
        break;
    end
    repeat (2) @(posedge clk);
    if (cycles >= 150 || status[1:0] != MODE_IDLE || coarse != 16'hFFFF) begin
      $display("%s: status %h, coarse %h after %0d cycles", name, status, coarse, cycles);
      failures++;
    end else begin
      $display("%s: range_fail at the top code after %0d cycles", name, cycles);
    end
  endtask

  initial begin
    idle_preset("idle_preset");
    fine_entry("fine_entry_manual", 1'b1, 0);
    drift("drift_18.0");
    fine_entry("fine_entry_auto", 1'b0, 2);
    fine_start("fine_start_18.0", 18.0, 13, 30);
    fine_start("fine_start_9.37", 9.37, 4, 36);
    acquisition("acquisition_13.37", 13.37, -1.6);
    acquisition("acquisition_9.0", 9.0, 0.0);
    refused_write("refused_24.0", 9.0);
    loss_of_lock("loss_of_lock_9.0", 9.0);
    out_of_range("out_of_range_18.0");

    if (running_cycles == 0 || bypass_closed_cycles != 0) begin
      $display("bypass_open_running: bypass closed on %0d of %0d running cycles", bypass_closed_cycles,
               running_cycles);
      failures++;
    end else begin
      $display("bypass_open_running: open on all %0d running cycles", running_cycles);
    end

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_loop failed");
    $finish;
  end

endmodule
