// ports of the logic and the fitted models around it, with NT, COLD_START_LIMIT and model_fref from the testbench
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
  logic          ckr;
  logic [63:0]   frequency_bits;
  logic [63:0]   anchor_phase_bits;
  logic [63:0]   anchor_time_bits;

  cs_dco_model dco (
    .bias_en, .trim, .tilt, .coarse, .medium_code, .fine, .frequency_bits, .anchor_phase_bits, .anchor_time_bits
  );

  cs_tdc_model #(.NT(NT)) tdc (
    .fref(model_fref), .frequency_bits, .anchor_phase_bits, .anchor_time_bits, .tdc_q, .vpa_sel, .ckr
  );

  cs_vpa_model vpa (
    .ckr, .rst_n(vpa_rst_n), .frequency_bits, .anchor_phase_bits, .anchor_time_bits, .vpa_q
  );

  // set the start-up bit and wait for the sequencer to reach acquisition (4) or calibration failure (5)
  task automatic start_up(output int taken, output logic [31:0] state);
    write_register(cs_pkg::ADDR_CTRL, 32'h20);
    taken = -1;
    for (int cycle = 0; cycle < COLD_START_LIMIT; cycle++) begin
      @(posedge clk);
      read_register(cs_pkg::ADDR_SEQUENCE, state);
      if (state == 32'd4 || state == 32'd5) begin
        taken = cycle;
        break;
      end
    end
  endtask
