`timescale 1ns / 1ps

module cs_pd
  import cs_pkg::*;
#(
  parameter int NT = 80
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [NT-1:0]                tdc_q,
  input  logic [7:0]                   vpa_q,
  input  logic                         vpa_sel,
  input  logic [FCW_W-1:0]             fcw,
  input  logic [RECIP_W-1:0]           recip,
  input  logic [DUTY_W-1:0]            duty,
  input  logic signed [PHE_W-1:0]      phase_offset,
  input  logic                         realign,
  output logic [$clog2(NT+1)-1:0]      rising_index,
  output logic [$clog2(NT+1)-1:0]      falling_index,
  output logic [7:0]                   r_v,
  output logic signed [PHE_W-1:0]      phe,
  output logic signed [FE_W-1:0]       fe,
  output logic                         no_edge
);

  localparam int INDEX_W = $clog2(NT + 1);
  localparam int PRODUCT_W = INDEX_W + RECIP_USED_W;
  localparam int EPSILON_W = PRODUCT_W + 1;

  // index of the lowest set bit by a tree of pairs, NT when none is set
  localparam int LEAVES = 2 ** $clog2(NT);

  function automatic logic [INDEX_W-1:0] first_set(input logic [NT-1:0] bits);
    logic [LEAVES-1:0]  found;
    logic [INDEX_W-1:0] index [LEAVES];
    found = LEAVES'(bits);
    for (int leaf = 0; leaf < LEAVES; leaf++)
      index[leaf] = '0;
    for (int level = 0; level < $clog2(LEAVES); level++)
      for (int node = 0; node < (LEAVES >> (level + 1)); node++) begin
        index[node] = found[2 * node] ? index[2 * node] : index[2 * node + 1] | INDEX_W'(1 << level);
        found[node] = found[2 * node] | found[2 * node + 1];
      end
    first_set = found[0] ? index[0] : INDEX_W'(NT);
  endfunction

  // the chain is decoded before the falling edge captures it, so only the indices are held
  logic          level;
  logic [NT-1:0] rising;
  logic [NT-1:0] falling;
  logic          rising_found;
  logic          falling_found;

  assign level = tdc_q[0];
  assign rising = {tdc_q[NT-2:0] & ~tdc_q[NT-1:1], 1'b0};
  assign falling = {~tdc_q[NT-2:0] & tdc_q[NT-1:1], 1'b0};
  assign rising_found = |rising;
  assign falling_found = |falling;

  logic [INDEX_W-1:0] edge_index;
  logic               high_term;
  logic               carry;
  logic [7:0]         vpa_sample;
  logic               no_edge_sample;

  // stages since the last rising edge, plus the high time when only a falling edge is in the chain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rising_index <= INDEX_W'(NT);
      falling_index <= INDEX_W'(NT);
      edge_index <= INDEX_W'(NT);
      high_term <= 1'b1;
      carry <= 1'b0;
      vpa_sample <= '0;
      no_edge_sample <= 1'b1;
    end else begin
      rising_index <= first_set(rising);
      falling_index <= first_set(falling);
      edge_index <= rising_found ? first_set(rising) : first_set(falling);
      high_term <= !rising_found && !level;
      carry <= !vpa_sel && level;
      vpa_sample <= vpa_q;
      no_edge_sample <= !rising_found && !falling_found;
    end
  end

  logic [PHASE_W-1:0] r_r;
  logic [PHASE_W-1:0] r_r_next;

  // epsilon = 1 - elapsed / P
  logic [PRODUCT_W-1:0]        elapsed_fraction;
  logic signed [EPSILON_W-1:0] epsilon;
  logic [PHASE_W-1:0]          epsilon_phase;
  localparam int EPSILON_SHIFT = RECIP_W - PHASE_FRAC;

  logic [RECIP_USED_W-1:0]     recip_used;

  assign recip_used = recip >= RECIP_W'(2 ** RECIP_USED_W) ? '1 : RECIP_USED_W'(recip);
  assign elapsed_fraction = PRODUCT_W'(edge_index) * PRODUCT_W'(recip_used);
  assign epsilon = (EPSILON_W'(1) <<< RECIP_W)
                   - $signed(EPSILON_W'(elapsed_fraction))
                   - (high_term ? $signed(EPSILON_W'(duty) <<< (RECIP_W - DUTY_W)) : '0);
  assign epsilon_phase = PHASE_W'((epsilon + EPSILON_W'(1 << (EPSILON_SHIFT - 1))) >>> EPSILON_SHIFT);

  // variable phase, phase error modulo 256 UI, frequency error without wrap
  localparam int PHE_SHIFT = PHASE_FRAC - PHE_FRAC;
  localparam int WIDE_W = FE_W + PHE_SHIFT;
  logic [7:0]               count;
  logic signed [PHE_W-1:0]  phe_exact;
  logic [PHASE_W-1:0]       phi_v;
  logic [PHASE_W-1:0]       phi_previous;
  logic [PHASE_W-1:0]       phase_step;
  logic signed [WIDE_W-1:0] frequency_difference;

  assign count = vpa_sample + {7'd0, carry};
  assign r_v = count;
  assign phi_v = {count, {PHASE_FRAC{1'b0}}} - epsilon_phase;
  assign phe_exact = $signed(PHE_W'((r_r - phi_v + PHASE_W'(1 << (PHE_SHIFT - 1))) >> PHE_SHIFT));
  assign phase_step = phi_v - phi_previous;
  assign frequency_difference = $signed(WIDE_W'(fcw)) - $signed(WIDE_W'(phase_step))
                                + WIDE_W'(1 << (PHE_SHIFT - 1));

  // reference phase, realigned a cycle after the sample it is aligned to
  logic [PHASE_W-1:0] offset_phase;

  assign offset_phase = PHASE_W'({{(PHASE_W - PHE_W){phase_offset[PHE_W-1]}}, phase_offset}) << PHE_SHIFT;
  assign r_r_next = realign ? phi_v + offset_phase + PHASE_W'(fcw) : r_r + PHASE_W'(fcw);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      r_r <= '0;
      phi_previous <= '0;
      phe <= '0;
      fe <= '0;
      no_edge <= 1'b0;
    end else begin
      no_edge <= no_edge_sample;
      r_r <= r_r_next;
      phi_previous <= phi_v;
      phe <= phe_exact;
      fe <= FE_W'(frequency_difference >>> PHE_SHIFT);
    end
  end

endmodule
