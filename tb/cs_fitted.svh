// ports of the logic and the fitted models around it, with NT and model_fref from the testbench
  logic          rst_n = 1'b0;
  logic [NT-1:0] tdc_q;
  logic [7:0]    vpa_q;
  logic          vpa_sel;
  logic          reg_we = 1'b0;
  logic [5:0]    reg_addr = '0;
  logic [31:0]   reg_wdata = '0;
  logic [31:0]   reg_rdata;
  logic          bias_en;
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
