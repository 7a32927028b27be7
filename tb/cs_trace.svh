  // outputs, read bus and filter output at the end of each clock edge, written only with +trace=FILE
  int trace_file = 0;

  initial begin
    string trace_path;
    if ($value$plusargs("trace=%s", trace_path))
      trace_file = $fopen(trace_path, "w");
  end

  always @(clk)
    if (trace_file != 0)
      $fstrobe(trace_file, "%0t %b %h %b %b %h %h %h %h %h %b %h %h", $time, clk, reg_rdata, bias_en,
               bias_bypass, trim, tilt, coarse, medium_code, fine, vpa_rst_n, status, dut.filter_out);
