`timescale 1ns / 1ps

// The counter holds every rising CKV edge up to CKR, and vpa_q follows CKR by the counter's delay.
// Above the rated rate it drops every other edge, as a counter that can't follow its input.
module cs_vpa_model (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic [63:0] frequency_bits,
  input  logic [63:0] anchor_phase_bits,
  input  logic [63:0] anchor_time_bits,
  output logic [7:0]  vpa_q
);

  real delay_s = 0.6e-9;
  real rated_hz = 1.3e9;

  int  assertion_failures = 0;

  longint edges_previous = 0;
  longint counted = 0;
  bit     started = 1'b0;

  initial vpa_q = '0;

  always @(posedge ckr) begin
    real f;
    real theta;
    longint edges;
    longint delta;

    f = $bitstoreal(frequency_bits);
    theta = $bitstoreal(anchor_phase_bits) + f * ($realtime * 1.0e-9 - $bitstoreal(anchor_time_bits));
    // CKR lies on a rising edge (whole phase) or a falling edge (duty past it)
    edges = longint'($floor(theta + 0.25));
    delta = started ? edges - edges_previous : 0;
    edges_previous = edges;
    started = 1'b1;
    if (f > rated_hz) begin
      assertion_failures++;
      $display("vpa model: %0.1f MHz over the rated %0.1f MHz at %0t", f / 1.0e6, rated_hz / 1.0e6, $realtime);
      counted += delta / 2;
    end else begin
      counted += delta;
    end
    if (!rst_n)
      counted = edges;
    #(delay_s * 1.0e9);
    vpa_q = 8'(counted);
  end

endmodule
