`timescale 1ns / 1ps

module tb_catch_step;
  import cs_pkg::*;

  parameter int NT = 80;
  localparam real FREF_HZ = 50.0e6;
  localparam int HOP_LIMIT = 150;          // 3 us
  localparam int COLD_START_LIMIT = 16000;

  // the models run on FREF moved by launch_ns, the logic on FREF moved by capture_ns
  logic fref = 1'b0;
  logic model_fref = 1'b0;
  logic clk = 1'b0;
  real  launch_ns = 0.0;
  real  capture_ns = 0.0;

  always #10 fref = !fref;
  always @(fref) model_fref <= #(launch_ns) fref;
  always @(fref) clk <= #(capture_ns) fref;

  `include "cs_fitted.svh"

  int failures = 0;
  int cases = 0;

  catch_step_ctrl #(.NT(NT)) dut (.*);

  `include "cs_trace.svh"

  `include "cs_bus.svh"

  // corner fits
  task automatic load_fit(input int corner);
    case (corner)
      0: begin
        `include "fit_tt_25C_1v20.svh"
      end
      1: begin
        `include "fit_ss_125C_1v14.svh"
      end
      default: begin
        `include "fit_ff_m40C_1v26.svh"
      end
    endcase
  endtask

  function automatic string corner_name(input int corner);
    return corner == 0 ? "tt_25C_1v20" : corner == 1 ? "ss_125C_1v14" : "ff_m40C_1v26";
  endfunction

  // samples at FREF_D, and the mean frequency over the last ten of them
  int  sample_count = 0;
  real history[$];
  event sampled;

  always @(posedge model_fref) begin
    #(tdc.fref_d_s * 1.0e9 + 0.05);
    sample_count++;
    history.push_back(tdc.sample_phase);
    if (history.size() > 11)
      void'(history.pop_front());
    -> sampled;
  end

  function automatic real recent_frequency();
    if (history.size() < 11)
      return 0.0;
    return (history[10] - history[0]) * FREF_HZ / 10.0;
  endfunction

  task automatic report(input string name, input bit ok, input string detail);
    cases++;
    if (!ok)
      failures++;
    $display("%s: %s %s", name, ok ? "ok" : "FAIL", detail);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_all();
    rst_n = 1'b0;
    dco.set_offset(0.0);
    vpa.rated_hz = 1.3e9;
    vpa.delay_s = 0.6e-9;
    cycles(4);
    rst_n <= 1'b1;
    cycles(2);
  endtask

  // the bias filter's bypass, watched on every cycle of the start-up bit: closed through bias settle (1) and
  // calibration (2), open in the preset (3) and acquisition (4)
  int bypass_closed_cycles = 0;
  int bypass_open_cycles = 0;
  int bypass_wrong_cycles = 0;

  always @(posedge clk)
    if (rst_n && dut.auto_start)
      case (dut.sequence_state)
        3'd1, 3'd2: begin
          bypass_closed_cycles++;
          if (bias_bypass !== 1'b1)
            bypass_wrong_cycles++;
        end
        3'd3, 3'd4: begin
          bypass_open_cycles++;
          if (bias_bypass !== 1'b0)
            bypass_wrong_cycles++;
        end
        default: ;
      endcase

  task automatic clear_bypass();
    bypass_closed_cycles = 0;
    bypass_open_cycles = 0;
    bypass_wrong_cycles = 0;
  endtask

  task automatic check_bypass(input string name, input int closed_least, input int closed_most);
    report(name, bypass_wrong_cycles == 0 && bypass_closed_cycles >= closed_least
           && bypass_closed_cycles <= closed_most && bypass_open_cycles > 0,
           $sformatf("%0d cycles closed, %0d open, %0d wrong, bias_bypass %b", bypass_closed_cycles,
                     bypass_open_cycles, bypass_wrong_cycles, bias_bypass));
    clear_bypass();
  endtask

  // Each calibration pass's step in counts against the model's settled step at the pass's words. The error
  // signed by the trim or tilt step before the pass (up positive) is what a settling tail adds.
  localparam real COUNT_ERROR_LIMIT = 4.0;
  localparam real KICK_ERROR_LIMIT = 1.5;
  int  passes_checked = 0;
  int  passes_kicked = 0;
  real count_error_worst = 0.0;
  real kick_error_sum = 0.0;
  int  trim_before = -1;
  int  tilt_before = -1;

  always @(posedge clk)
    if (rst_n && dut.calibration.state == 3'd3 && dut.calibration.pass <= 4'd12
        && !(dut.calibration.pass == 4'd11 && dut.calibration.settle == 0)) begin
      int  code;
      int  trial_trim;
      int  trial_tilt;
      int  direction;
      real truth;
      real error;
      code = int'(dut.calibration.pass_code);
      trial_trim = int'(dut.calibration.trial_trim);
      trial_tilt = int'(dut.calibration.trial_tilt);
      truth = (dco.word_frequency(code + 1, 32, 64, trial_trim, trial_tilt)
               - dco.word_frequency(code, 32, 64, trial_trim, trial_tilt)) * CAL_CYCLES / FREF_HZ;
      error = real'(int'(dut.calibration.upper_total) - int'(dut.calibration.lower_total)) - truth;
      direction = 0;
      if (trim_before >= 0)
        direction = (trial_trim > trim_before) - (trial_trim < trim_before) + (trial_tilt > tilt_before)
                    - (trial_tilt < tilt_before);
      passes_checked++;
      count_error_worst = error > count_error_worst ? error : -error > count_error_worst ? -error : count_error_worst;
      if (direction != 0) begin
        passes_kicked++;
        kick_error_sum += direction > 0 ? error : -error;
      end
      trim_before = trial_trim;
      tilt_before = trial_tilt;
    end

  // reference cycles in calibration (sequencer state 2)
  int calibration_cycles = 0;

  always @(posedge clk)
    if (rst_n && dut.sequence_state == 3'd2)
      calibration_cycles++;

  task automatic clear_counts();
    calibration_cycles = 0;
    passes_checked = 0;
    passes_kicked = 0;
    count_error_worst = 0.0;
    kick_error_sum = 0.0;
    trim_before = -1;
    tilt_before = -1;
  endtask

  task automatic check_counts(input string name);
    real kick_error;
    kick_error = passes_kicked > 0 ? kick_error_sum / passes_kicked : 0.0;
    report(name, passes_checked >= 13 && passes_kicked > 0 && count_error_worst <= COUNT_ERROR_LIMIT
           && kick_error <= KICK_ERROR_LIMIT && kick_error >= -KICK_ERROR_LIMIT,
           $sformatf("%0d passes, worst step error %0.2f counts, mean %0.2f counts after %0d trim or tilt steps %s",
                     passes_checked, count_error_worst, kick_error, passes_kicked,
                     $sformatf("(kick %0.2f %%, tau %0.1f us)", dco.settle_kick * 100.0, dco.settle_tau_s * 1.0e6)));
  endtask

  // locked in gear 2, then the ten-sample mean within 300 kHz of the FCW
  task automatic expect_lock(input string name, input real fcw, input int limit, output int taken);
    real error;
    taken = -1;
    for (int cycle = 0; cycle < limit; cycle++) begin
      @(posedge clk);
      if (status[4] && status[3:2] == 2'd2) begin
        taken = cycle;
        break;
      end
    end
    cycles(11);
    error = recent_frequency() - fcw * FREF_HZ;
    report(name, taken >= 0 && error < 300.0e3 && error > -300.0e3,
           $sformatf("lock in gear 2 after %0d cycles, ten-cycle error %0.1f kHz, status %h", taken,
                     error / 1.0e3, status));
  endtask

  // gain at a preset code from the calibrated steps, as the registers interpolate it (weights in 1/256)
  function automatic longint expected_gain(input int code, input longint low, input longint middle,
                                           input longint high);
    longint from;
    longint to;
    longint weight;
    from = low;
    to = low;
    weight = 0;
    if (code >= int'(CAL_C_HI)) begin
      from = high;
      to = high;
    end else if (code >= int'(CAL_C_MID)) begin
      from = middle;
      to = high;
      weight = longint'(code - int'(CAL_C_MID)) * 64;
    end else if (code > int'(CAL_C_LO)) begin
      to = middle;
      weight = code - int'(CAL_C_LO) == 1 ? 85 : 171;
    end
    return from + (((to - from) * weight) >>> 8);
  endfunction

  function automatic longint gain_of_step(input logic [31:0] step);
    return (longint'(FINE_PER_COARSE) <<< (STEP_FRAC + GAIN_FRAC)) / longint'(step[15:0]);
  endfunction

  // FCW write while locked, timed until the ten-sample mean stays within 300 kHz for 20 cycles
  task automatic hop(input string name, input real fcw, input bit timed);
    int settled;
    int within_count;
    int taken;
    int previous_gear;
    int previous_fine;
    int shifts;
    int shift_jump;
    real error;
    real truth;
    longint gain_truth;
    logic [31:0] value;
    logic [31:0] steps[3];
    logic [31:0] code;
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));

    // the TDC period and, once calibrated, the gain at the new preset follow the write a cycle later,
    // before the hop reaches the controller (R1)
    if (timed) begin
      @(posedge clk);
      read_register(ADDR_RECIP, value);
      truth = fcw * FREF_HZ * tdc.stage_s;
      report({name, "_period"}, real'(value) / 16777216.0 > 0.98 * truth && real'(value) / 16777216.0 < 1.02 * truth,
             $sformatf("1/P %0.5f a cycle after the write, model %0.5f", real'(value) / 16777216.0, truth));
      read_register(ADDR_STEP_LO, steps[0]);
      read_register(ADDR_STEP_MID, steps[1]);
      read_register(ADDR_STEP_HI, steps[2]);
      read_register(ADDR_AUTO_PRESET, code);
      read_register(ADDR_GAIN, value);
      gain_truth = expected_gain(int'(code), gain_of_step(steps[0]), gain_of_step(steps[1]),
                                 gain_of_step(steps[2]));
      report({name, "_gain"}, longint'(value) >= gain_truth - 2 && longint'(value) <= gain_truth + 2,
             $sformatf("gain %0.3f a cycle after the write at preset %0d, from the calibrated steps %0.3f",
                       real'(value) / 256.0, code, real'(gain_truth) / 256.0));
    end

    // every gear shift of the acquisition keeps the fine word within a few codes of the cycle before
    settled = -1;
    within_count = 0;
    previous_gear = int'(status[3:2]);
    previous_fine = int'(fine);
    shifts = 0;
    shift_jump = 0;
    for (int cycle = 0; cycle < 400 && (settled < 0 || status[3:2] != 2'd2); cycle++) begin
      @(posedge clk);
      error = recent_frequency() - fcw * FREF_HZ;
      within_count = error < 300.0e3 && error > -300.0e3 ? within_count + 1 : 0;
      if (within_count >= 20 && settled < 0)
        settled = cycle - 19;
      if (status[1:0] == MODE_FINE && int'(status[3:2]) == previous_gear + 1) begin
        shifts++;
        shift_jump = int'(fine) - previous_fine > shift_jump ? int'(fine) - previous_fine : shift_jump;
        shift_jump = previous_fine - int'(fine) > shift_jump ? previous_fine - int'(fine) : shift_jump;
      end
      previous_gear = int'(status[3:2]);
      previous_fine = int'(fine);
    end
    if (timed)
      report({name, "_shifts"}, shifts == 2 && shift_jump <= 4,
             $sformatf("%0d gear shifts, fine word moved at most %0d codes across them", shifts, shift_jump));
    if (timed)
      report(name, settled >= 0 && settled <= HOP_LIMIT,
             $sformatf("within 300 kHz after %0d cycles (%0.2f us)", settled, settled / 50.0));
    expect_lock({name, "_lock"}, fcw, 400, taken);
  endtask

  // cold start through bias, calibration, preset and acquisition
  task automatic cold_start(input string name, input real fcw, output bit calibrated);
    int taken;
    logic [31:0] value;
    reset_all();
    clear_bypass();
    clear_counts();
    // closed out of reset
    if (bias_bypass !== 1'b1)
      bypass_wrong_cycles++;
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    start_up(taken, value);
    calibrated = taken >= 0 && value == 32'd4 && !status[9];
    report({name, "_calibration"}, calibrated,
           $sformatf("sequencer state %0d after %0d cycles, %0d of them in calibration, cal_fail %0d", value, taken,
                     calibration_cycles, status[9]));
  endtask

  real fcw_read;

  // calibration against the model and the bench (R8, C2, C5)
  task automatic check_calibration(input string name);
    logic [31:0] value;
    real step;
    real truth;
    real measured;
    int  code_trim;
    int  code_tilt;

    read_register(ADDR_TRIM, value);
    code_trim = int'(value);
    read_register(ADDR_TILT, value);
    code_tilt = int'(value);

    step = dco.word_frequency(CAL_C_LO + 1, 32, 64, code_trim, code_tilt)
           - dco.word_frequency(CAL_C_LO, 32, 64, code_trim, code_tilt);
    report({name, "_trim"}, step > 0.99 * dco.trimmed_step_hz && step < 1.01 * dco.trimmed_step_hz,
           $sformatf("trim %0d (bench %0d), step at c_lo %0.3f MHz, bench %0.3f MHz", code_trim, dco.trim_fit,
                     step / 1.0e6, dco.trimmed_step_hz / 1.0e6));

    read_register(ADDR_P_REF, value);
    measured = real'(value) / 16.0;
    truth = 1.0 / (FREF_HZ * tdc.stage_s);
    report({name, "_p_ref"}, measured > 0.98 * truth && measured < 1.02 * truth,
           $sformatf("P_ref %0.1f stages, model %0.1f", measured, truth));

    read_register(ADDR_DUTY, value);
    measured = real'(value) / 65536.0;
    report({name, "_duty"}, measured > tdc.duty - 0.02 && measured < tdc.duty + 0.02,
           $sformatf("duty %0.4f, model %0.4f", measured, tdc.duty));

    read_register(ADDR_CFW, value);
    measured = real'(value) / 65536.0;
    truth = dco.word_frequency(CAL_C_MID, 32, 64, code_trim, code_tilt) / FREF_HZ;
    report({name, "_cfw"}, measured > truth - 0.02 && measured < truth + 0.02,
           $sformatf("CFW %0.4f, model %0.4f", measured, truth));

    // the step above c_mid with the tilt divided out
    read_register(ADDR_STEP_HI, value);
    measured = real'(value) / 16384.0;
    truth = (dco.word_frequency(CAL_C_HI + 1, 32, 64, code_trim, code_tilt)
             - dco.word_frequency(CAL_C_HI, 32, 64, code_trim, code_tilt)) / FREF_HZ / dco.tilt_factor(code_tilt);
    report({name, "_step_hi"}, measured > 0.98 * truth && measured < 1.02 * truth,
           $sformatf("untilted step at c_hi %0.4f, model %0.4f (tilt %0d)", measured, truth, code_tilt));

    read_register(ADDR_MEDIUM_RATIO, value);
    truth = dco.medium_step_hz / dco.fine_step_hz;
    report({name, "_medium_ratio"}, real'(value) > truth - 1.0 && real'(value) < truth + 1.0,
           $sformatf("medium step %0d fine codes, model %0.2f", value, truth));
  endtask

  // one fine code at the words that the banks hold now
  function automatic real fine_step_now();
    int code;
    code = dco.thermometer_code(coarse);
    return dco.word_frequency(code, int'(medium_code), 65, int'(trim), int'(tilt))
           - dco.word_frequency(code, int'(medium_code), 64, int'(trim), int'(tilt));
  endfunction

  // A slow drift in lock at FCW 18 pushes the fine word past 96, and the transfer that follows must move the
  // model's frequency by under one fine code and keep the lock. The loop's own move in that cycle is left out of
  // the figure. The drift of about 0.02 fine codes a cycle costs some 0.03 UI in gear 2.
  task automatic transfer(input string name);
    logic [31:0] value;
    real offset;
    real fine_step;
    real drift;
    real error;
    real total;
    real start_hz;
    int  code;
    int  medium_before;
    int  fine_before;
    int  moved;
    int  unlocked;
    int  unlocked_before;

    offset = dco.offset_hz;
    read_register(ADDR_MEDIUM_RATIO, value);
    code = dco.thermometer_code(coarse);
    fine_step = fine_step_now();
    drift = -(FINE_TRANSFER_HIGH + 8 - int'(fine)) * fine_step;
    moved = -1;
    unlocked = 0;
    unlocked_before = 0;
    error = 0.0;
    total = 0.0;
    medium_before = int'(medium_code);
    fine_before = int'(fine);
    for (int cycle = 1; cycle <= 2400; cycle++) begin
      @(posedge clk);
      if (cycle <= 2000)
        dco.set_offset(offset + drift * cycle / 2000.0);
      if (moved < 0 && int'(medium_code) != medium_before) begin
        moved = cycle;
        start_hz = dco.word_frequency(code, medium_before, fine_before, int'(trim), int'(tilt));
        error = dco.word_frequency(code, int'(medium_code),
                                   fine_before - (int'(medium_code) - medium_before) * int'(value), int'(trim),
                                   int'(tilt)) - start_hz;
        total = dco.word_frequency(code, int'(medium_code), int'(fine), int'(trim), int'(tilt)) - start_hz;
      end
      if (moved >= 0 && cycle <= moved + 200 && !status[4])
        unlocked++;
      if (moved < 0 && !status[4])
        unlocked_before++;
      medium_before = moved < 0 ? int'(medium_code) : medium_before;
      fine_before = moved < 0 ? int'(fine) : fine_before;
    end
    report(name, moved >= 0 && error < fine_step && error > -fine_step && unlocked == 0,
           $sformatf("medium to %0d after %0d cycles, ratio %0d, transfer %0.2f fine codes (%0.1f kHz), %s",
                     medium_code, moved, value, error / fine_step, error / 1.0e3,
                     $sformatf("whole step %0.2f codes, unlocked %0d cycles before and %0d in 200 after it",
                               total / fine_step, unlocked_before, unlocked)));
    dco.set_offset(offset);
  endtask

  task automatic corner_run(input int corner);
    string name;
    bit calibrated;
    int taken;
    name = corner_name(corner);
    load_fit(corner);
    cold_start({name, "_cold_start"}, 9.0, calibrated);
    if (!calibrated)
      return;
    check_calibration(name);
    check_counts({name, "_cal_counts"});
    expect_lock({name, "_lock_9.0"}, 9.0, 600, taken);
    check_bypass({name, "_bypass_start"}, BIAS_SETTLE, COLD_START_LIMIT);
    hop({name, "_lock_9.37"}, 9.37, 1'b0);
    hop({name, "_lock_13.37"}, 13.37, 1'b0);
    hop({name, "_lock_18.0"}, 18.0, 1'b0);
    hop({name, "_hop_18_to_9"}, 9.0, 1'b1);
    hop({name, "_hop_9_to_18"}, 18.0, 1'b1);
    hop({name, "_hop_18_to_9.37"}, 9.37, 1'b1);
    check_bypass({name, "_bypass_hops"}, 0, 0);
    hop({name, "_lock_18.0_again"}, 18.0, 1'b0);
    transfer({name, "_transfer"});
    hop({name, "_transfer_relock_13.37"}, 13.37, 1'b0);
  endtask

  // FCW 24 and 31 are refused and the loop stays on its word
  task automatic refused(input string name, input real fcw, input real held);
    logic [31:0] value;
    int taken;
    write_register(ADDR_STATUS, 32'h3E0);
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    taken = -1;
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge clk);
      if (status[5]) begin
        taken = cycle;
        break;
      end
    end
    read_register(ADDR_FCW, value);
    report(name, taken >= 0 && value == fixed(held, FCW_FRAC) && status[1:0] == MODE_FINE,
           $sformatf("range_fail after %0d cycles, FCW %0.4f, mode %0d", taken, real'(value) / 65536.0,
                     status[1:0]));
    cycles(20);
  endtask

  // a VPA that drops counts above 700 MHz reads slow, and COARSE presses the top code (R7)
  task automatic dropping_counter(input string name);
    int taken;
    write_register(ADDR_STATUS, 32'h3E0);
    vpa.rated_hz = 700.0e6;
    vpa.assertion_failures = 0;
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    taken = -1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge clk);
      if (status[5]) begin
        taken = cycle;
        break;
      end
    end
    cycles(2);
    report(name, taken >= 0 && taken < 100 && status[1:0] == MODE_IDLE && coarse == 16'hFFFF
           && vpa.assertion_failures > 0,
           $sformatf("range_fail after %0d cycles, mode %0d, coarse %h, %0d rate assertions", taken, status[1:0],
                     coarse, vpa.assertion_failures));
    vpa.assertion_failures = 0;
    vpa.rated_hz = 1.3e9;
  endtask

  // a DCO 300 MHz above its fit puts the preset of FCW 9.0 under code 0 (C6)
  task automatic range_miss(input string name);
    logic [31:0] value;
    int taken;
    reset_all();
    dco.set_offset(300.0e6);
    write_register(ADDR_FCW, fixed(9.0, FCW_FRAC));
    write_register(ADDR_CTRL, 32'h20);

    // clearing the start-up bit in the middle of calibration stops it and the bias
    cycles(2000);
    write_register(ADDR_CTRL, 32'h0);
    cycles(4);
    report("start_up_cleared", !dut.cal_active && dut.sequence_state == 3'd0 && !bias_en && bias_bypass
           && !status[9], $sformatf("calibration active %0d, sequencer state %0d, bias_en %0d, bias_bypass %0d",
                                    dut.cal_active, dut.sequence_state, bias_en, bias_bypass));
    start_up(taken, value);
    cycles(4);
    report(name, taken >= 0 && value == 32'd5 && status[9] && status[1:0] == MODE_IDLE,
           $sformatf("sequencer state %0d after %0d cycles, cal_fail %0d, mode %0d", value, taken, status[9],
                     status[1:0]));
    dco.set_offset(0.0);
  endtask

  // cycles until the controller is back in COARSE, -1 when it stays out for 100
  task automatic until_coarse(output int left);
    left = -1;
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge clk);
      if (status[1:0] == MODE_COARSE) begin
        left = cycle;
        break;
      end
    end
  endtask

  // a frequency jump in FINE sends the loop back to COARSE, and it locks again
  task automatic loss_of_lock(input string name, input real fcw, input real offset);
    int taken;
    int left;
    dco.set_offset(offset);
    until_coarse(left);
    report({name, "_fall_back"}, left >= 0, $sformatf("COARSE after %0d cycles", left));
    expect_lock({name, "_relock"}, fcw, 600, taken);
  endtask

  // CTRL's FINE hold: a drift past the normaliser's threshold and a loss of lock leave the medium word and
  // the mode alone, and clearing the bit lets both act again
  task automatic fine_hold(input string name, input real fcw);
    logic [31:0] held_ctrl;
    logic [31:0] released_ctrl;
    logic [5:0]  medium_held;
    real offset;
    real fine_step;
    real drift;
    int  moved;
    int  slow_word;
    int  phe_value;
    int  lost;
    int  lost_longest;
    int  left;
    int  taken;

    // drift the fine word down to about 16 codes, so the integral-path word ends under 32
    offset = dco.offset_hz;
    write_register(ADDR_CTRL, 32'h60);
    medium_held = medium_code;
    fine_step = fine_step_now();
    drift = (int'(fine) - 16) * fine_step;
    moved = 0;
    for (int cycle = 1; cycle <= 400; cycle++) begin
      @(posedge clk);
      if (cycle <= 100)
        dco.set_offset(offset + drift * cycle / 100.0);
      if (medium_code != medium_held || status[1:0] != MODE_FINE)
        moved++;
    end
    read_register(ADDR_CTRL, held_ctrl);
    slow_word = int'(dut.normaliser.slow_word);
    report({name, "_drift"}, held_ctrl == 32'h60 && moved == 0 && slow_word < FINE_TRANSFER_LOW && status[4],
           $sformatf("CTRL %h, medium word or mode moved on %0d cycles, integral-path word %0d, fine %0d, status %h",
                     held_ctrl, moved, slow_word, fine, status));

    // released, the normaliser moves one medium code into the fine word
    write_register(ADDR_CTRL, 32'h20);
    moved = -1;
    for (int cycle = 0; cycle < 20; cycle++) begin
      @(posedge clk);
      if (moved < 0 && medium_code != medium_held)
        moved = cycle;
    end
    read_register(ADDR_CTRL, released_ctrl);
    report({name, "_release"}, released_ctrl == 32'h20 && moved >= 0 && moved <= 4
           && medium_code == medium_held - 1'b1 && status[1:0] == MODE_FINE,
           $sformatf("CTRL %h, medium %0d to %0d after %0d cycles, fine %0d, mode %0d", released_ctrl, medium_held,
                     medium_code, moved, fine, status[1:0]));
    expect_lock({name, "_release_relock"}, fcw, 600, taken);

    // held through a frequency jump that keeps abs(PHE) over the loss limit or a word on its rail
    write_register(ADDR_CTRL, 32'h60);
    medium_held = medium_code;
    dco.set_offset(offset + drift + 80.0e6);
    moved = 0;
    lost = 0;
    lost_longest = 0;
    for (int cycle = 0; cycle < 100; cycle++) begin
      @(posedge clk);
      if (medium_code != medium_held || status[1:0] != MODE_FINE)
        moved++;
      phe_value = int'(dut.phe);
      lost = phe_value > int'(dut.phe_loss_limit) || -phe_value > int'(dut.phe_loss_limit) || dut.controller.rail
             ? lost + 1 : 0;
      lost_longest = lost > lost_longest ? lost : lost_longest;
    end
    report({name, "_loss"}, moved == 0 && lost_longest >= int'(dut.loss_hold),
           $sformatf("medium word or mode moved on %0d cycles, loss condition %0d cycles in a row, mode %0d",
                     moved, lost_longest, status[1:0]));

    // released, the loss count starts from zero
    write_register(ADDR_CTRL, 32'h20);
    until_coarse(left);
    report({name, "_loss_release"}, left >= int'(dut.loss_hold) - 1 && left <= int'(dut.loss_hold) + 2,
           $sformatf("COARSE %0d cycles after the release, loss count %0d", left, dut.loss_hold));
    expect_lock({name, "_loss_relock"}, fcw, 600, taken);

    dco.set_offset(offset);
    hop({name, "_restore"}, fcw, 1'b0);
  endtask

  // a fine bank of the wrong sign never holds FINE, so four fall backs end in lock_fail
  task automatic fall_backs(input string name);
    real fine_step;
    int taken;
    fine_step = dco.fine_step_hz;
    write_register(ADDR_STATUS, 32'h3E0);
    dco.fine_step_hz = -fine_step;
    dco.set_offset(dco.offset_hz);
    write_register(ADDR_FCW, fixed(13.37, FCW_FRAC));
    taken = -1;
    for (int cycle = 0; cycle < 3000; cycle++) begin
      @(posedge clk);
      if (status[6]) begin
        taken = cycle;
        break;
      end
    end
    cycles(2);
    report(name, taken >= 0 && status[1:0] == MODE_IDLE && dut.controller.fallbacks == 3'(FALLBACK_LIMIT),
           $sformatf("lock_fail after %0d cycles, mode %0d, %0d fall backs", taken, status[1:0],
                     dut.controller.fallbacks));
    dco.fine_step_hz = fine_step;
    dco.set_offset(dco.offset_hz);
  endtask

  // a fast die whose code 0 runs at 440 MHz still presets a real code for FCW 9.0 (R6)
  task automatic fast_die(input string name);
    bit calibrated;
    int taken;
    real low;
    low = dco.word_frequency(0, 32, 64, dco.trim_fit, dco.tilt_fit);
    reset_all();
    dco.set_offset(440.0e6 - low);
    write_register(ADDR_FCW, fixed(9.0, FCW_FRAC));
    write_register(ADDR_CTRL, 32'h20);
    for (int cycle = 0; cycle < COLD_START_LIMIT; cycle++) begin
      @(posedge clk);
      if (dut.sequence_state == 3'd4 || dut.sequence_state == 3'd5)
        break;
    end
    report({name, "_calibration"}, dut.sequence_state == 3'd4 && !status[9],
           $sformatf("sequencer state %0d, cal_fail %0d, preset code %0d", dut.sequence_state, status[9],
                     dut.registers.auto_coarse));
    expect_lock({name, "_lock_9.0"}, 9.0, 600, taken);
    dco.set_offset(0.0);
  endtask

  // after a phase kick before sample k, the first sample that sees the new fine word is k + d (R2)
  task automatic filter_impulse(input string name);
    int kicked;
    int first_seen;
    int base;
    bit moved;
    real change_time;
    @(posedge model_fref);
    #1;
    base = int'(fine);
    kicked = sample_count + 1;
    dco.kick(0.25);
    moved = 1'b0;
    for (int step = 0; step < 10 && !moved; step++) begin
      @(fine);
      moved = int'(fine) - base > 6 || base - int'(fine) > 6;
    end
    change_time = $realtime;
    @(sampled);
    first_seen = sample_count;
    report(name, moved && first_seen - kicked == LOOP_DELAY,
           $sformatf("fine %0d to %0d at %0.1f ns, first sample that sees it k + %0d, LOOP_DELAY %0d", base,
                     fine, change_time, first_seen - kicked, LOOP_DELAY));
  endtask

  // both buses at their true times, the capture clock moved by 1 ns either way (R4)
  task automatic capture_skew(input string name, input real launch, input real capture);
    int taken;
    launch_ns = launch;
    capture_ns = capture;
    vpa.delay_s = 2.0e-9;
    cycles(40);
    hop({name, "_9.0"}, 9.0, 1'b0);
    hop({name, "_13.37"}, 13.37, 1'b0);
    hop({name, "_18.0"}, 18.0, 1'b0);
    vpa.delay_s = 0.6e-9;
  endtask

  initial begin
    bit calibrated;
    int taken;

    for (int corner = 2; corner >= 0; corner--)
      corner_run(corner);

    // special cases on the typical fit, from the typical cold start
    hop("special_lock_13.37", 13.37, 1'b0);
    filter_impulse("filter_impulse_d");
    cycles(30);
    expect_lock("filter_impulse_relock", 13.37, 600, taken);
    refused("refused_24.0", 24.0, 13.37);
    refused("refused_31.0", 31.0, 13.37);
    loss_of_lock("loss_of_lock_up_13.37", 13.37, 80.0e6);
    loss_of_lock("loss_of_lock_down_13.37", 13.37, 0.0);
    fine_hold("fine_hold_13.37", 13.37);
    capture_skew("capture_late_1ns", 0.0, 1.0);
    capture_skew("capture_early_1ns", 1.0, 0.0);
    launch_ns = 0.0;
    capture_ns = 0.0;
    dropping_counter("dropping_counter_18.0");
    fall_backs("lock_fail_fine_sign");
    fast_die("fast_die_440");
    range_miss("cal_fail_range_miss");
    check_bypass("bypass_special_cases", BIAS_SETTLE, 4 * COLD_START_LIMIT);

    // any model assertion outside the dropping-counter case is a failure
    report("model_assertions", dco.assertion_failures + tdc.assertion_failures + vpa.assertion_failures == 0,
           $sformatf("dco %0d, tdc %0d, vpa %0d", dco.assertion_failures, tdc.assertion_failures,
                     vpa.assertion_failures));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
