`timescale 1ns / 1ps

module tb_pd;
  import cs_pkg::*;

  parameter int NT = 80;
  localparam int CASE_ROWS = 16;
  localparam real TOLERANCE = 1.0 / 4096.0;

  logic          clk = 1'b0;
  logic          rst_n = 1'b0;
  logic [NT-1:0] tdc_q = '0;
  logic [7:0]    vpa_q = '0;
  logic          vpa_sel = 1'b0;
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
  int rows = 0;

  always #10 clk = !clk;

  catch_step_ctrl #(.NT(NT)) dut (.*);

  `include "cs_bus.svh"

  function automatic real wrapped(input real value);
    return value - 256.0 * $floor(value / 256.0 + 0.5);
  endfunction

  function automatic real phase_ui(input logic [PHASE_W-1:0] value);
    return real'(value) / real'(1 << PHASE_FRAC);
  endfunction

  function automatic real epsilon_ui(input logic [PHASE_W-1:0] value);
    return real'($signed(value)) / real'(1 << PHASE_FRAC);
  endfunction

  task automatic check_real(input string name, input string what, input real got, input real expected);
    if (got - expected > TOLERANCE || expected - got > TOLERANCE) begin
      $display("%s: %s %f, expected %f", name, what, got, expected);
      failures++;
    end
  endtask

  task automatic check_int(input string name, input string what, input int got, input int expected);
    if (got != expected) begin
      $display("%s: %s %0d, expected %0d", name, what, got, expected);
      failures++;
    end
  endtask

  // one row of the shared case table
  task automatic run_case(input string name, input real fcw, input real p_ref, input real high,
                          input int vpa, input int sel, input string taps, input int v, input int k1,
                          input int k2, input real delta_r, input real epsilon, input int r_v,
                          input real phi_v);
    real period;
    int index;
    bit uses_high;

    if (taps.len() != NT) begin
      $display("%s: %0d taps, expected %0d", name, taps.len(), NT);
      failures++;
      return;
    end
    for (int i = 0; i < NT; i++)
      if (taps[i] != "0" && taps[i] != "1") begin
        $display("%s: tap %0d is %s", name, i, taps.substr(i, i));
        failures++;
        return;
      end
    period = p_ref / fcw;
    write_register(ADDR_P_REF, fixed(p_ref, P_REF_FRAC));
    wait_not_busy();
    write_register(ADDR_FCW, fixed(fcw, FCW_FRAC));
    write_register(ADDR_DUTY, fixed(high / period, 16));

    @(posedge clk);
    for (int i = 0; i < NT; i++)
      tdc_q[i] = taps[i] == "1";
    vpa_q = 8'(vpa);
    vpa_sel = sel[0];
    @(negedge clk);
    @(negedge clk);
    #1;

    // the index that carries delta_r
    uses_high = v == 0 && k2 < 0;
    index = v == 1 ? k1 : (k2 >= 0 ? k2 : k1);
    // the level is held only through the carry, which shows it while the count is not selected
    if (!sel[0])
      check_int(name, "v", int'(dut.phase_detector.carry), v);
    check_int(name, "index", int'(dut.phase_detector.edge_index), index);
    check_int(name, "high term", int'(dut.phase_detector.high_term), int'(uses_high));
    check_real(name, "delta_r", real'(dut.phase_detector.edge_index)
                                + (dut.phase_detector.high_term ? high : 0.0), delta_r);
    check_int(name, "r_v", int'(dut.phase_detector.count), r_v);
    check_real(name, "epsilon", epsilon_ui(dut.phase_detector.epsilon_phase), epsilon);
    check_real(name, "phi_v", wrapped(phase_ui(dut.phase_detector.phi_v) - phi_v), 0.0);
    checked++;
  endtask

  task automatic run_table(input string path);
    int file;
    int fields;
    string header;
    string name;
    string taps;
    real fcw;
    real p_ref;
    real high;
    real delta_r;
    real epsilon;
    real phi_v;
    int vpa;
    int sel;
    int v;
    int k1;
    int k2;
    int r_v;
    string line;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cannot open %s", path);
      failures++;
      return;
    end
    void'($fgets(header, file));
    if (header.substr(0, 24) != "name,fcw,p_ref,high,vpa_q") begin
      $display("%s: unexpected header %s", path, header);
      failures++;
    end
    while (!$feof(file)) begin
      line = "";
      void'($fgets(line, file));
      if (line.len() < 2)
        continue;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == ",")
          line[i] = " ";
      fields = $sscanf(line, "%s %f %f %f %d %d %s %d %d %d %f %f %d %f", name, fcw, p_ref, high,
                       vpa, sel, taps, v, k1, k2, delta_r, epsilon, r_v, phi_v);
      if (fields != 14 || $isunknown({vpa, sel, v, k1, k2, r_v}) || (sel != 0 && sel != 1)
          || (v != 0 && v != 1)) begin
        $display("%s: garbled row (%0d fields): %s", path, fields, line);
        failures++;
        continue;
      end
      run_case(name, fcw, p_ref, high, vpa, sel, taps, v, k1, k2, delta_r, epsilon, r_v, phi_v);
      rows++;
    end
    $fclose(file);
  endtask

  // a slow DCO shows as a positive FE and a rising PHE
  task automatic check_slope();
    real theta;
    real period;
    real phe_previous;
    real phe_now;
    real fe_now;
    logic [31:0] value;

    period = 1000.0 / 18.0;
    write_register(ADDR_P_REF, fixed(1000.0, P_REF_FRAC));
    wait_not_busy();
    write_register(ADDR_FCW, fixed(18.0, FCW_FRAC));
    write_register(ADDR_DUTY, fixed(0.5, 16));
    theta = 20.3;
    for (int cycle = 0; cycle < 8; cycle++) begin
      @(posedge clk);
      for (int i = 0; i < NT; i++)
        tdc_q[i] = (theta - i / period) - $floor(theta - i / period) < 0.5;
      vpa_q = 8'($rtoi($floor(theta)) + 1);
      vpa_sel = (theta - 5.0 / period) - $floor(theta - 5.0 / period) < 0.5;
      if (!vpa_sel && tdc_q[0])
        vpa_q = vpa_q - 1'b1;
      theta = theta + 18.0 - 0.1;
      if (cycle >= 4) begin
        read_register(ADDR_FE, value);
        fe_now = real'($signed(value)) / 1024.0;
        read_register(ADDR_PHE, value);
        phe_now = real'($signed(value)) / 1024.0;
        if (fe_now < 0.1 - 2.0 / period || fe_now > 0.1 + 2.0 / period) begin
          $display("slope: FE %f, expected 0.1", fe_now);
          failures++;
        end
        if (cycle > 4 && (phe_now - phe_previous < 0.1 - 2.0 / period
                          || phe_now - phe_previous > 0.1 + 2.0 / period)) begin
          $display("slope: PHE step %f, expected 0.1", phe_now - phe_previous);
          failures++;
        end
        phe_previous = phe_now;
        checked++;
      end
    end
  endtask

  // a chain with no transition raises the flag
  task automatic check_no_edge();
    logic [31:0] value;
    write_register(ADDR_STATUS, 32'h80);
    @(posedge clk);
    tdc_q = '1;
    repeat (3) @(negedge clk);
    #1;
    read_register(ADDR_STATUS, value);
    check_int("no_edge", "flag", int'(value[7]), 1);
    check_int("no_edge", "index", int'(dut.phase_detector.edge_index), NT);
    checked++;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("cases=%s", path))
      path = "tests/cases/phase_decode_cases.csv";
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    run_table(path);
    check_slope();
    check_no_edge();
    if (rows != CASE_ROWS) begin
      $display("%0d case rows ran, expected %0d", rows, CASE_ROWS);
      failures++;
    end
    $display("rows = %0d", rows);
    $display("checked = %0d", checked);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tb_pd failed");
    $finish;
  end

endmodule
