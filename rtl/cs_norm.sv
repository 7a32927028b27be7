`timescale 1ns / 1ps

module cs_norm
  import cs_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic signed [PHE_W-1:0]   phe,
  input  logic signed [FE_W-1:0]    fe,
  input  logic                      use_phase,
  input  logic [GAIN_W-1:0]         gain,
  input  logic                      gain_request,
  input  logic [PRODUCT_X_W-1:0]    operand_x,
  input  logic [PRODUCT_G_W-1:0]    operand_g,
  output logic [PRODUCT_X_W+PRODUCT_G_W-1:0] product,
  input  logic signed [FAST_W-1:0]  y,
  input  logic signed [INTEGRAL_WORD_W-1:0] integral_word,
  output logic signed [11:0]        word_base,
  input  logic                      load,
  input  logic [6:0]                load_fine,
  input  logic                      track,
  input  logic                      hold_fine,
  input  logic [5:0]                medium_code,
  input  logic [5:0]                medium_ratio,
  output logic signed [CODES_W-1:0] codes,
  output logic                      medium_up,
  output logic                      medium_down,
  output logic [6:0]                fine
);

  // phase error (UI) or frequency error (FCW units) in fine codes, clamped to 32 units
  localparam int INPUT_W = PHE_FRAC + 5 + 1;
  localparam int PRODUCT_W = PRODUCT_X_W + PRODUCT_G_W;
  localparam int PRODUCT_SHIFT = PHE_FRAC + GAIN_FRAC - 4 - CODES_FRAC;
  localparam int LIMIT = (1 << (INPUT_W - 1)) - 1;

  logic signed [FE_W-1:0]      selected;
  logic signed [INPUT_W-1:0]   clamped;

  assign selected = use_phase ? FE_W'(phe) : fe;
  assign clamped = selected > FE_W'(LIMIT) ? INPUT_W'(LIMIT)
                 : selected < -FE_W'(LIMIT) ? -INPUT_W'(LIMIT) : INPUT_W'(selected);
  logic [PRODUCT_G_W-1:0]      gain_loop;
  logic signed [PRODUCT_X_W-1:0] x;
  logic [PRODUCT_G_W-1:0]      g;
  logic signed [PRODUCT_W-1:0] signed_product;

  // the gain in steps of 1/16 code, as the filter's products use it
  assign gain_loop = gain >= GAIN_W'(2 ** GAIN_USED_W) ? '1 : gain[GAIN_USED_W-1:GAIN_USED_W-PRODUCT_G_W];

  // one multiplier, lent for a cycle after an FCW write to form 1/P, when the codes are not read
  assign x = gain_request ? $signed(operand_x) : PRODUCT_X_W'(clamped);
  assign g = gain_request ? operand_g : gain_loop;
  assign signed_product = x * $signed({1'b0, g});
  assign product = signed_product;
  assign codes = CODES_W'(signed_product >>> PRODUCT_SHIFT);

  // fine word around its base, with a medium code moved in after it passes 96 or drops under 32, each worth the
  // calibrated ratio of fine codes
  localparam int WORD_W = FAST_W - FAST_FRAC;
  localparam int SLOW_W = INTEGRAL_WORD_W + 2;

  logic [6:0]               base;
  logic signed [7:0]        transfers;
  logic signed [7:0]        transfers_next;
  logic signed [WORD_W-1:0] raw;
  logic signed [SLOW_W-1:0] slow_word;

  // the transfer follows the integral path alone, so a proportional kick never moves the medium word
  assign slow_word = SLOW_W'($signed({1'b0, base})) - SLOW_W'(transfers) * SLOW_W'({1'b0, medium_ratio})
                   + SLOW_W'(integral_word);
  assign medium_up = track && !gain_request && !hold_fine && slow_word > SLOW_W'(FINE_TRANSFER_HIGH)
                     && medium_code != 6'(MEDIUM_MAX);
  assign medium_down = track && !gain_request && !hold_fine && slow_word < SLOW_W'(FINE_TRANSFER_LOW) && medium_code != 6'd0;
  assign transfers_next = transfers + (medium_up ? 8'sd1 : medium_down ? -8'sd1 : 8'sd0);
  assign word_base = $signed({5'b0, base}) - 12'(transfers_next) * 12'({1'b0, medium_ratio});
  assign raw = WORD_W'(y >>> FAST_FRAC);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base <= 7'(FINE_MID);
      transfers <= '0;
      fine <= 7'(FINE_MID);
    end else if (load) begin
      base <= load_fine;
      transfers <= '0;
      fine <= load_fine;
    end else if (track && !gain_request) begin
      transfers <= transfers_next;
      fine <= raw < 0 ? 7'd0 : raw > WORD_W'(FINE_MAX) ? 7'(FINE_MAX) : 7'(raw);
    end
  end

endmodule
