`timescale 1ps/1fs
// catch_step_ctrl inside ngspice (d_cosim, Icarus), vectors ascending so that the first node of each
// list on the a-device is bit 0; ivlng keeps a port's bits in 32-bit words, so no port is wider
module loop_cosim #(
  parameter int  NT = 80,
  parameter bit  BEHAVIOURAL_PHASE = 1'b0,
  parameter real TAU_PS = 20.0,
  parameter int  RUN_CYCLE = 1,
  parameter int  HOLD_CYCLE = 0,
  parameter int  STEP_CYCLE = 0,
  parameter int  STEP_MEDIUM = 0
) (
  input  logic [0:31]    din_a,   // din: fref, ckv, tdc_q[0..NT-1], vpa_q[0..7], vpa_sel, set-up clock
  input  logic [0:31]    din_b,
  input  logic [0:27]    din_c,
  output logic [0:31]    dout_a,  // dout: coarse[0..15], medium[0..5], fine[0..6], trim[0..5], tilt[0..3],
  output logic [0:9]     dout_b   // bias_en, bias_bypass, vpa_rst_n
);

  logic [0:91] din;
  logic [0:41] dout;

  assign din = {din_a, din_b, din_c};
  assign dout_a = dout[0:31];
  assign dout_b = dout[32:41];

  localparam int INIT_IDLE = 48;

  logic fref;
  logic ckv;
  logic [NT-1:0] tdc_pins;
  logic [7:0] vpa_pins;
  logic sel_pin;
  logic init_clk;

  assign fref = din[0];
  assign ckv = din[1];
  always_comb begin
    for (int i = 0; i < NT; i++) tdc_pins[i] = din[2 + i];
    for (int i = 0; i < 8; i++) vpa_pins[i] = din[2 + NT + i];
    sel_pin = din[2 + NT + 8];
    init_clk = din[2 + NT + 9];
  end

  // phase domain: transistors, or the behavioural model for the fallback run
  logic [NT-1:0] tdc_q;
  logic [7:0] vpa_q;
  logic vpa_sel;
  logic [NT-1:0] beh_tdc;
  logic [7:0] beh_vpa;
  logic beh_sel;

  beh_phase #(.NT(NT), .TAU_PS(TAU_PS)) behavioural (
    .ckv, .fref, .tdc_q(beh_tdc), .vpa_q(beh_vpa), .vpa_sel(beh_sel)
  );

  assign tdc_q = BEHAVIOURAL_PHASE ? beh_tdc : tdc_pins;
  assign vpa_q = BEHAVIOURAL_PHASE ? beh_vpa : vpa_pins;
  assign vpa_sel = BEHAVIOURAL_PHASE ? beh_sel : sel_pin;

  logic init_done;
  logic clk;
  logic rst_n;
  logic reg_we;
  logic [5:0] reg_addr;
  logic [31:0] reg_wdata;
  logic [31:0] reg_rdata;
  logic [31:0] run_word;
  logic run_pending;
  logic [31:0] hold_word;
  logic hold_pending;

  assign clk = init_done ? fref : init_clk;

  logic bias_en;
  logic bias_bypass;
  logic [5:0] trim;
  logic [3:0] tilt;
  logic [15:0] coarse;
  logic [5:0] medium_code;
  logic [6:0] fine;
  logic vpa_rst_n;
  logic [9:0] status;

  // the bench's medium step reaches the bank alone, so the controller sees it only as a frequency error
  logic stepped;
  logic [5:0] medium_bank;
  logic [5:0] stepped_medium;

  assign medium_bank = stepped ? 6'(int'(medium_code) + STEP_MEDIUM) : medium_code;

  catch_step_ctrl #(.NT(NT)) ctrl (
    .clk, .rst_n, .tdc_q, .vpa_q, .vpa_sel,
    .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
    .bias_en, .bias_bypass, .trim, .tilt, .coarse, .medium_code, .fine, .vpa_rst_n, .status
  );

  // until the set-up is done the outputs hold the preset words, trims and bias enable from regs.txt, with
  // the bias filter's bypass open when the bias is on, so the oscillator starts at its operating point
  // instead of taking reset codes for a moment
  logic [0:41] early;

  always_comb begin
    if (!init_done) dout = early;
    else begin
      for (int i = 0; i < 16; i++) dout[i] = coarse[i];
      for (int i = 0; i < 6; i++) dout[16 + i] = medium_bank[i];
      for (int i = 0; i < 7; i++) dout[22 + i] = fine[i];
      for (int i = 0; i < 6; i++) dout[29 + i] = trim[i];
      for (int i = 0; i < 4; i++) dout[35 + i] = tilt[i];
      dout[39] = bias_en;
      dout[40] = bias_bypass;
      dout[41] = vpa_rst_n;
    end
  end

  // register set-up runs on a fast set-up clock from the bench before the first reference edge;
  // d_cosim hangs at the first edge when the wrapper times it with its own delays
  task automatic tick;
    @(negedge init_clk);
  endtask

  // regs.txt: one "address data" pair of hex words a line; a line "run data" is written
  // on reference cycle RUN_CYCLE, so FINE entry realigns on real TDC and VPA data, and a line
  // "hold data" on reference cycle HOLD_CYCLE
  integer regs;
  integer trace;
  integer got;
  integer cycle;
  reg [8*8-1:0] word;
  logic [31:0] address;
  logic [31:0] data;

  initial begin
    init_done = 1'b0;
    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = '0;
    reg_wdata = '0;
    run_pending = 1'b0;
    run_word = '0;
    hold_pending = 1'b0;
    hold_word = '0;
    cycle = 0;
    stepped = 1'b0;
    early = '0;
    early[40] = 1'b1;
    regs = $fopen("regs.txt", "r");
    if (regs == 0) $fatal(1, "regs.txt is missing");
    while (!$feof(regs)) begin
      got = $fscanf(regs, "%s %h\n", word, data);
      if (got == 2 && word != "run" && word != "hold") begin
        got = $sscanf(word, "%h", address);
        case (address[5:0])
          6'h0B: begin
            for (int i = 0; i < 16; i++) early[i] = i < data[4:0];
            for (int i = 0; i < 6; i++) early[16 + i] = data[8 + i];
            for (int i = 0; i < 7; i++) early[22 + i] = data[16 + i];
          end
          6'h08: for (int i = 0; i < 6; i++) early[29 + i] = data[i];
          6'h09: for (int i = 0; i < 4; i++) early[35 + i] = data[i];
          6'h00: begin
            early[39] = data[0];
            early[40] = !data[0];
          end
          default: ;
        endcase
      end
    end
    early[41] = 1'b0;
    got = $rewind(regs);
    trace = $fopen("trace.txt", "w");
    tick;
    tick;
    // released on the rising set-up edge, as the host launches it on the rising FREF edge
    @(posedge init_clk);
    rst_n = 1'b1;
    while (!$feof(regs)) begin
      got = $fscanf(regs, "%s %h\n", word, data);
      if (got == 2 && word == "run") begin
        run_word = data;
        run_pending = 1'b1;
      end else if (got == 2 && word == "hold") begin
        hold_word = data;
        hold_pending = 1'b1;
      end else if (got == 2) begin
        got = $sscanf(word, "%h", address);
        // driven on the rising set-up edge and taken by the logic on the falling one, as from the host
        @(posedge init_clk);
        reg_we = 1'b1;
        reg_addr = address[5:0];
        reg_wdata = data;
        @(posedge init_clk);
        reg_we = 1'b0;
      end else if (got != -1) begin
        $fatal(1, "regs.txt: unreadable line");
      end
    end
    repeat (INIT_IDLE) tick;
    init_done = 1'b1;
    if (!run_pending) $fatal(1, "regs.txt has no run line");
    if (hold_pending != (HOLD_CYCLE > 0)) $fatal(1, "regs.txt and HOLD_CYCLE disagree on the hold write");
    if (HOLD_CYCLE > 0 && HOLD_CYCLE <= RUN_CYCLE) $fatal(1, "the hold write must follow the run write");
  end

  // reference cycles: the run write, then one trace line a cycle
  always @(posedge fref) begin
    if (init_done) begin
      cycle = cycle + 1;
      if (cycle == RUN_CYCLE) begin
        reg_we <= 1'b1;
        reg_addr <= 6'h00;
        reg_wdata <= run_word;
      end else if (HOLD_CYCLE > 0 && cycle == HOLD_CYCLE) begin
        reg_we <= 1'b1;
        reg_addr <= 6'h00;
        reg_wdata <= hold_word;
      end else begin
        reg_we <= 1'b0;
      end
      if (STEP_CYCLE > 0 && cycle == STEP_CYCLE) stepped = 1'b1;
      stepped_medium = stepped ? 6'(int'(medium_code) + STEP_MEDIUM) : medium_code;
      $fwrite(trace, "%0d %0.1f %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, $realtime,
              ctrl.phe, ctrl.fe, ctrl.mode, ctrl.gear, ctrl.coarse_code, stepped_medium, fine, status);
      $fflush(trace);
    end
  end

endmodule
