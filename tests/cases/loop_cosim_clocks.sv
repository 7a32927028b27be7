`timescale 1ps/1fs
// the cosimulation wrapper under Icarus alone, its clocks as logic levels in place of ngspice's
module loop_cosim_clocks;
  parameter int HOLD_CYCLE = 0;
  parameter int CYCLES = 19;

  localparam int NT = 80;

  logic fref = 1'b0;
  logic ckv = 1'b0;
  logic setup_clk = 1'b1;
  logic [0:91] din;
  logic [0:31] dout_a;
  logic [0:9]  dout_b;

  always_comb begin
    din = '0;
    din[0] = fref;
    din[1] = ckv;
    din[2 + NT + 9] = setup_clk;
  end

  loop_cosim #(.NT(NT), .BEHAVIOURAL_PHASE(1'b1), .HOLD_CYCLE(HOLD_CYCLE)) wrapper (
    .din_a(din[0:31]), .din_b(din[32:63]), .din_c(din[64:91]), .dout_a, .dout_b
  );

  // as vsetup in the loop decks
  initial begin
    #10;
    repeat (80) begin
      setup_clk = 1'b0;
      #20;
      setup_clk = 1'b1;
      #20;
    end
  end

  initial begin
    #5000;
    forever begin
      fref = 1'b1;
      #10000;
      fref = 1'b0;
      #10000;
    end
  end

  always #555.556 ckv = !ckv;

  integer log;

  initial log = $fopen("hold.txt", "w");

  always @(posedge fref) begin
    #1;
    $fwrite(log, "%0d %0d %0d\n", wrapper.cycle, wrapper.ctrl.hold_fine, wrapper.ctrl.mode);
    if (wrapper.cycle >= CYCLES) begin
      $fclose(log);
      $finish;
    end
  end

endmodule
