`timescale 1ps/1fs
// behavioural retimer, vpa and tdc for the fallback settling run; same decode contract as the transistors
module beh_phase #(
  parameter int  NT = 80,
  parameter real TAU_PS = 20.0,
  parameter real FREF_DELAY_PS = 2000.0,
  parameter int  SEL_TAP = 5
) (
  input  logic          ckv,
  input  logic          fref,
  output logic [NT-1:0] tdc_q,
  output logic [7:0]    vpa_q,
  output logic          vpa_sel
);

  // recent ckv edges, newest first
  localparam int DEPTH = 16;
  real  edge_time [DEPTH];
  logic edge_level [DEPTH];
  logic [7:0] count;
  logic pending;
  logic use_rise;

  function automatic logic level_at(real t);
    for (int k = 0; k < DEPTH; k++)
      if (edge_time[k] <= t) return edge_level[k];
    return 1'b0;
  endfunction

  initial begin
    for (int k = 0; k < DEPTH; k++) begin
      edge_time[k] = -1.0e9;
      edge_level[k] = 1'b0;
    end
    count = 8'd0;
    pending = 1'b0;
    use_rise = 1'b0;
    tdc_q = '0;
    vpa_q = 8'd0;
    vpa_sel = 1'b0;
  end

  always @(ckv) begin
    for (int k = DEPTH - 1; k > 0; k--) begin
      edge_time[k] = edge_time[k-1];
      edge_level[k] = edge_level[k-1];
    end
    edge_time[0] = $realtime;
    edge_level[0] = ckv;
    if (ckv) count = count + 8'd1;
    if (pending && (ckv == use_rise)) begin
      vpa_q = count;
      pending = 1'b0;
    end
  end

  // fref_d sampling instant
  always @(posedge fref) begin
    #(FREF_DELAY_PS);
    for (int i = 0; i < NT; i++)
      tdc_q[i] = level_at($realtime - i * TAU_PS);
    use_rise = level_at($realtime - SEL_TAP * TAU_PS);
    vpa_sel = use_rise;
    pending = 1'b1;
  end

endmodule
