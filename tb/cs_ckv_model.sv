`timescale 1ns / 1ps

module cs_ckv_model #(
  parameter int NT = 80
) (
  input  logic          fref,
  input  logic [15:0]   coarse,
  input  logic [5:0]    medium_code,
  input  logic [6:0]    fine,
  output logic [NT-1:0] tdc_q,
  output logic [7:0]    vpa_q,
  output logic          vpa_sel
);

  // oscillator, set by the testbench
  real base_hz = 257.0e6;
  real step_hz = 50.0e6;
  real duty = 0.5;
  bit  open_loop = 1'b0;
  real open_hz = 900.0e6;

  // phase domain
  real stage_s = 20.0e-12;
  int  select_tap = 5;
  real fref_d_s = 2.0e-9;
  real half_period_s = 10.0e-9;

  // phase moved back on the next sample only, and for good
  real kick = 0.0;
  real shift = 0.0;

  real theta = 0.0;
  real frequency = 0.0;
  real sample_theta = 0.0;
  real sample_frequency = 0.0;

  function automatic int thermometer(input logic [15:0] bits);
    thermometer = 0;
    for (int i = 0; i < 16; i++)
      thermometer += int'(bits[i]);
  endfunction

  function automatic real word_frequency();
    if (open_loop)
      return open_hz;
    return base_hz + step_hz * thermometer(coarse)
           + step_hz / 16.0 * (real'(medium_code) - 32.0)
           + step_hz / 512.0 * (real'(fine) - 64.0);
  endfunction

  function automatic bit level(input real phase);
    return (phase - $floor(phase)) < duty;
  endfunction

  initial begin
    tdc_q = '0;
    vpa_q = '0;
    vpa_sel = 1'b0;
  end

  // the logic changes its words on the falling edge
  always @(negedge fref) begin
    theta = theta + frequency * half_period_s;
    #0.001;
    frequency = word_frequency();
  end

  always @(posedge fref) begin
    real whole;
    real to_edge;
    int  count;
    logic [NT-1:0] taps;
    logic select;

    theta = theta + frequency * half_period_s;
    if (frequency == 0.0)
      frequency = word_frequency();
    sample_frequency = frequency;
    sample_theta = theta + frequency * fref_d_s - kick - shift;
    kick = 0.0;

    for (int i = 0; i < NT; i++)
      taps[i] = level(sample_theta - i * stage_s * frequency);
    select = level(sample_theta - select_tap * stage_s * frequency);
    whole = $floor(sample_theta);
    if (select) begin
      count = int'(whole) + 1;
      to_edge = (whole + 1.0 - sample_theta) / frequency;
    end else if (taps[0]) begin
      count = int'(whole);
      to_edge = (whole + duty - sample_theta) / frequency;
    end else begin
      count = int'(whole) + 1;
      to_edge = (whole + 1.0 + duty - sample_theta) / frequency;
    end

    // the flop bank settles just after FREF_D, the count just after CKR
    #(fref_d_s * 1.0e9 + 0.1);
    tdc_q = taps;
    vpa_sel = select;
    #(to_edge * 1.0e9 + 0.3);
    vpa_q = 8'(count);
  end

endmodule
