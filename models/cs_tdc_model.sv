`timescale 1ns / 1ps

// The chain sees CKV at FREF_D, one stage further back per tap, and the flop bank settles just after FREF_D.
// The retimer takes the CKV edge (rising or falling) farther from FREF_D, chosen by one early tap, and
// gives CKR on that edge.
module cs_tdc_model #(
  parameter int NT = 80
) (
  input  logic          fref,
  input  logic [63:0]   frequency_bits,
  input  logic [63:0]   anchor_phase_bits,
  input  logic [63:0]   anchor_time_bits,
  output logic [NT-1:0] tdc_q,
  output logic          vpa_sel,
  output logic          ckr
);

  // fitted per corner by model/fit_models.py (models/fit_<corner>.svh)
  real stage_s = 20.0e-12;
  real duty = 0.5;

  real fref_d_s = 2.0e-9;
  real clock_to_q_s = 0.1e-9;
  int  select_tap = 5;

  int  assertion_failures = 0;

  // phase of the last sample, for the testbench's figures
  real sample_phase = 0.0;
  real sample_frequency = 0.0;

  initial begin
    tdc_q = '0;
    vpa_sel = 1'b0;
    ckr = 1'b0;
  end

  function automatic real phase_at(input real t);
    return $bitstoreal(anchor_phase_bits) + $bitstoreal(frequency_bits) * (t - $bitstoreal(anchor_time_bits));
  endfunction

  function automatic bit level(input real phase);
    return (phase - $floor(phase)) < duty;
  endfunction

  always @(posedge fref) begin
    real f;
    real theta;
    real whole;
    real to_edge;
    logic [NT-1:0] taps;
    logic select;

    #(fref_d_s * 1.0e9);
    f = $bitstoreal(frequency_bits);
    theta = phase_at($realtime * 1.0e-9);
    sample_phase = theta;
    sample_frequency = f;
    if (f > 0.0 && NT * stage_s < 0.5 / f) begin
      assertion_failures++;
      $display("tdc model: chain of %0.3f ns under half of a %0.1f MHz period at %0t", NT * stage_s * 1.0e9,
               f / 1.0e6, $realtime);
    end

    for (int i = 0; i < NT; i++)
      taps[i] = level(theta - i * stage_s * f);
    select = level(theta - select_tap * stage_s * f);
    whole = $floor(theta);
    if (f <= 0.0)
      to_edge = -1.0;
    else if (select)
      to_edge = (whole + 1.0 - theta) / f;
    else if (taps[0])
      to_edge = (whole + duty - theta) / f;
    else
      to_edge = (whole + 1.0 + duty - theta) / f;

    fork
      begin
        #(clock_to_q_s * 1.0e9);
        tdc_q = taps;
        vpa_sel = select;
      end
      if (to_edge >= 0.0) begin
        #(to_edge * 1.0e9);
        ckr = 1'b1;
        #0.1;
        ckr = 1'b0;
      end
    join
  end

endmodule
