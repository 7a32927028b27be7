`timescale 1ns / 1ps

module tb_reset;
  import cs_pkg::*;

  parameter int NT = 80;

  logic          clk = 1'b0;
  logic          rst_n = 1'bx;
  logic [NT-1:0] tdc_q = 'x;
  logic [7:0]    vpa_q = 'x;
  logic          vpa_sel = 1'bx;
  logic          reg_we = 1'bx;
  logic [5:0]    reg_addr = 'x;
  logic [31:0]   reg_wdata = 'x;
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
  int unknown_outputs = 0;
  int samples = 0;

  always #10 clk = !clk;

  catch_step_ctrl #(.NT(NT)) dut (.*);

  // every output bit, with the read data of the address on the bus
  localparam int OUTPUT_BITS = 32 + 1 + 1 + 6 + 4 + 16 + 6 + 7 + 1 + 10;

  function automatic int unknown_bits();
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {reg_rdata, bias_en, bias_bypass, trim, tilt, coarse, medium_code, fine, vpa_rst_n, status};
    count = 0;
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (outputs[b] === 1'bx || outputs[b] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic random_inputs();
    for (int i = 0; i < NT; i += 32)
      tdc_q[i +: 32] = $urandom();
    vpa_q = 8'($urandom());
    vpa_sel = 1'($urandom());
  endtask

  task automatic apply_reset();
    reg_we = 1'b0;
    rst_n = 1'b0;
    tdc_q = 'x;
    vpa_q = 'x;
    vpa_sel = 1'bx;
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    random_inputs();
  endtask

  // every address read back, outputs watched on both edges
  task automatic watch();
    for (int cycle = 0; cycle < 128; cycle++) begin
      @(posedge clk);
      reg_addr = 6'(cycle % 64);
      random_inputs();
      #1;
      unknown_outputs += unknown_bits();
      @(negedge clk);
      #1;
      unknown_outputs += unknown_bits();
      samples += 2;
    end
  endtask

  int seed = 20261220;

  initial begin
    void'($urandom(seed));

    // from power-up, where every flop is unknown
    repeat (2) @(posedge clk);
    apply_reset();
    watch();

    // after random register writes and inputs
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(posedge clk);
      random_inputs();
      reg_we = 1'($urandom());
      reg_addr = 6'($urandom_range(0, 24));
      reg_wdata = $urandom();
    end
    apply_reset();
    watch();

    if (samples != 512)
      failures++;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    if (unknown_outputs != 0 || failures != 0)
      $fatal(1, "tb_reset failed");
    $finish;
  end

endmodule
