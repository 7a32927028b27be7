`timescale 1ns / 1ps

module cs_aluc
  import cs_pkg::*;
(
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      run,
  input  logic                      pause,
  input  logic [1:0]                start_mode,
  input  logic                      manual_preset,
  input  logic                      hop,
  input  logic [4:0]                preset_coarse,
  input  logic [5:0]                preset_medium,
  input  logic [6:0]                preset_fine,
  input  logic signed [FE_W-1:0]    fe,
  input  logic signed [PHE_W-1:0]   phe,
  input  logic signed [CODES_W-1:0] codes,
  input  logic                      medium_up,
  input  logic                      medium_down,
  input  logic [6:0]                fine,
  input  logic [LIMIT_W-1:0]        fe_coarse_limit,
  input  logic [LIMIT_W-1:0]        fe_medium_limit,
  input  logic [LIMIT_W-1:0]        phe_loss_limit,
  input  logic [LIMIT_W-1:0]        phe_lock_limit,
  input  logic [7:0]                coarse_hold,
  input  logic [7:0]                medium_hold,
  input  logic [7:0]                gear_hold,
  input  logic [7:0]                loss_hold,
  input  logic                      gear_pinned,
  input  logic [1:0]                gear_pin,
  input  logic                      hold_fine,
  output logic [1:0]                mode,
  output logic [1:0]                gear,
  output logic                      locked,
  output logic                      realign,
  output logic                      track,
  output logic                      integrate,
  output logic [4:0]                coarse,
  output logic [NC-1:0]             coarse_thermometer,
  output logic [5:0]                medium_code,
  output logic                      load,
  output logic [6:0]                load_fine,
  output logic                      range_fail,
  output logic                      lock_fail
);

  // a new word shows fully in FE_reg three cycles later
  localparam int BLANK = 3;

  // magnitudes against the UQ2.10 limits
  function automatic logic inside_limit(input logic signed [FE_W-1:0] value, input logic [LIMIT_W-1:0] limit);
    logic [FE_W-1:0] magnitude;
    magnitude = value < 0 ? FE_W'(-value) : FE_W'(value);
    inside_limit = magnitude <= FE_W'(limit);
  endfunction

  logic signed [FE_W-1:0] phe_wide;
  assign phe_wide = FE_W'(phe);

  // bank steps from the normalised error
  localparam int COARSE_SHIFT = CODES_FRAC + 9;
  localparam int MEDIUM_SHIFT = CODES_FRAC + 5;
  localparam int BANK_STEP_W = CODES_W - MEDIUM_SHIFT + 1;

  function automatic logic signed [BANK_STEP_W-1:0] bank_step(input logic signed [CODES_W-1:0] value,
                                                         input int shift,
                                                         input logic negative);
    logic signed [CODES_W-1:0] rounded;
    rounded = (value + (CODES_W'(1) <<< (shift - 1))) >>> shift;
    if (rounded == 0)
      bank_step = negative ? -BANK_STEP_W'(1) : BANK_STEP_W'(1);
    else
      bank_step = BANK_STEP_W'(rounded);
  endfunction

  logic signed [BANK_STEP_W-1:0] coarse_step;
  logic signed [BANK_STEP_W-1:0] medium_step;
  logic signed [BANK_STEP_W-1:0] coarse_target;
  logic signed [BANK_STEP_W-1:0] medium_target;
  logic [4:0] coarse_clamped;
  logic [5:0] medium_clamped;
  logic       refine;

  assign coarse_step = bank_step(codes, COARSE_SHIFT, fe[FE_W-1]);
  assign medium_step = bank_step(codes, MEDIUM_SHIFT, fe[FE_W-1]);
  assign coarse_target = $signed(BANK_STEP_W'(coarse)) + coarse_step;
  assign medium_target = $signed(BANK_STEP_W'(medium_code)) + medium_step;
  assign coarse_clamped = coarse_target < 0 ? 5'd0
                        : coarse_target > BANK_STEP_W'(NC) ? 5'(NC) : 5'(coarse_target);
  // within its limit MEDIUM still takes a code while the error is three quarters of a medium code or more,
  // so that FINE starts within one and a hop's pull-in does not hang on where MEDIUM stopped
  localparam logic signed [CODES_W-1:0] REFINE = CODES_W'((FINE_PER_MEDIUM * 3 / 4) << CODES_FRAC);
  assign refine = (codes >= REFINE || codes <= -REFINE) && medium_clamped != medium_code;
  assign medium_clamped = medium_target < 0 ? 6'd0
                        : medium_target > BANK_STEP_W'(MEDIUM_MAX) ? 6'(MEDIUM_MAX) : 6'(medium_target);

  // the DAC takes the thermometer code straight from flops
  function automatic logic [NC-1:0] thermometer(input logic [4:0] code);
    for (int i = 0; i < NC; i++)
      thermometer[i] = 5'(i) < code;
  endfunction

  // state
  logic [2:0] blank;
  logic       entry;
  logic       settle;
  logic       words_steady;
  logic [17:0] words_previous;
  logic       words_moved;
  logic [7:0] hold_count;
  logic [7:0] loss_count;
  logic [7:0] lock_count;
  logic [7:0] gear_count;
  logic [2:0] fallbacks;
  logic       run_previous;

  logic [1:0] mode_next;
  logic [1:0] gear_next;
  logic       locked_next;
  logic       entry_next;
  logic [4:0] coarse_next;
  logic [5:0] medium_next;
  logic [2:0] blank_next;
  logic [7:0] hold_count_next;
  logic [7:0] loss_count_next;
  logic [7:0] lock_count_next;
  logic [7:0] gear_count_next;
  logic [2:0] fallbacks_next;
  logic       final_gear;
  logic       rail;

  assign final_gear = gear_pinned || gear == 2'd2;

  // realign on a sample whose next two reference periods ran on the current words
  assign words_moved = {coarse, medium_code, fine} != words_previous;
  assign realign = mode == MODE_FINE && entry && !words_moved && words_steady;
  // the registered PHE of the sample before the realignment is not aligned, so tracking waits a cycle
  assign track = mode == MODE_FINE && !entry && !settle;
  assign integrate = track;
  assign rail = fine == 7'd0 || fine == 7'(FINE_MAX) || medium_code == 6'd0 || medium_code == 6'(MEDIUM_MAX);
  assign load_fine = preset_fine;

  always_comb begin
    mode_next = mode;
    gear_next = gear;
    locked_next = 1'b0;
    entry_next = 1'b0;
    coarse_next = coarse;
    medium_next = medium_code;
    blank_next = blank == 0 ? 3'd0 : blank - 1'b1;
    hold_count_next = hold_count;
    loss_count_next = loss_count;
    lock_count_next = lock_count;
    gear_count_next = gear_count;
    fallbacks_next = fallbacks;
    load = 1'b0;
    range_fail = 1'b0;
    lock_fail = 1'b0;

    if (!run) begin
      // manual words reach the banks before the run starts
      mode_next = MODE_IDLE;
      if (manual_preset) begin
        coarse_next = preset_coarse;
        medium_next = preset_medium;
        load = 1'b1;
      end
    end else if (!run_previous || hop) begin
      // start or hop from the preset words
      mode_next = start_mode == MODE_IDLE ? MODE_COARSE : start_mode;
      entry_next = 1'b1;
      coarse_next = preset_coarse;
      medium_next = preset_medium;
      load = 1'b1;
      blank_next = 3'(BLANK);
      hold_count_next = '0;
      loss_count_next = '0;
      fallbacks_next = '0;
    end else if (!pause || mode == MODE_FINE) begin
      // the shared multiplier forms 1/P in the cycle after an FCW write, so COARSE and MEDIUM skip its codes
      case (mode)
        MODE_COARSE: begin
          if (blank == 0) begin
            if (inside_limit(fe, fe_coarse_limit)) begin
              hold_count_next = hold_count + 1'b1;
              loss_count_next = '0;
              if (hold_count_next >= coarse_hold) begin
                mode_next = MODE_MEDIUM;
                entry_next = 1'b1;
                hold_count_next = '0;
                blank_next = 3'(BLANK);
              end
            end else begin
              hold_count_next = '0;
              if (coarse_clamped == coarse) begin
                // pushing outward from a rail
                loss_count_next = loss_count + 1'b1;
                if (loss_count_next >= loss_hold) begin
                  range_fail = 1'b1;
                  mode_next = MODE_IDLE;
                end
              end else begin
                coarse_next = coarse_clamped;
                loss_count_next = '0;
                blank_next = 3'(BLANK);
              end
            end
          end
        end

        MODE_MEDIUM: begin
          if (blank == 0) begin
            if (inside_limit(fe, fe_medium_limit) && !refine) begin
              hold_count_next = hold_count + 1'b1;
              loss_count_next = '0;
              if (hold_count_next >= medium_hold) begin
                mode_next = MODE_FINE;
                entry_next = 1'b1;
                hold_count_next = '0;
              end
            end else begin
              hold_count_next = '0;
              if (medium_clamped == medium_code) begin
                loss_count_next = loss_count + 1'b1;
                if (loss_count_next >= loss_hold) begin
                  // back to COARSE from the word reached so far
                  mode_next = MODE_COARSE;
                  entry_next = 1'b1;
                  medium_next = 6'(MEDIUM_MID);
                  blank_next = 3'(BLANK);
                  loss_count_next = '0;
                  fallbacks_next = fallbacks + 1'b1;
                end
              end else begin
                medium_next = medium_clamped;
                loss_count_next = '0;
                blank_next = 3'(BLANK);
              end
            end
          end
        end

        MODE_FINE: begin
          if (entry) begin
            gear_next = gear_pinned ? gear_pin : 2'd0;
            gear_count_next = '0;
            lock_count_next = '0;
            loss_count_next = '0;
            if (realign)
              blank_next = 3'(BLANK);
            else
              entry_next = 1'b1;
          end else begin
            if (medium_up)
              medium_next = medium_code + 1'b1;
            else if (medium_down)
              medium_next = medium_code - 1'b1;

            if (gear_pinned) begin
              gear_next = gear_pin;
            end else if (gear != 2'd2) begin
              gear_count_next = gear_count + 1'b1;
              if (gear_count_next >= gear_hold) begin
                gear_next = gear + 1'b1;
                gear_count_next = '0;
              end
            end
            if (gear == 2'd2)
              fallbacks_next = '0;
          end

          if (!entry && blank == 0) begin
            if (inside_limit(phe_wide, phe_lock_limit)) begin
              lock_count_next = lock_count == 8'hFF ? lock_count : lock_count + 1'b1;
              locked_next = final_gear && lock_count_next >= gear_hold;
            end else begin
              lock_count_next = '0;
            end

            // held in FINE the loss count stays at zero, so a loss after the release takes the full count
            if (hold_fine) begin
              loss_count_next = '0;
            end else if (!inside_limit(phe_wide, phe_loss_limit) || rail) begin
              loss_count_next = loss_count + 1'b1;
              if (loss_count_next >= loss_hold) begin
                // loss of lock, fresh preset
                mode_next = MODE_COARSE;
                entry_next = 1'b1;
                coarse_next = preset_coarse;
                medium_next = preset_medium;
                load = 1'b1;
                blank_next = 3'(BLANK);
                hold_count_next = '0;
                loss_count_next = '0;
                locked_next = 1'b0;
                fallbacks_next = fallbacks + 1'b1;
              end
            end else begin
              loss_count_next = '0;
            end
          end
        end

        default: ;
      endcase

      if (fallbacks_next >= 3'(FALLBACK_LIMIT)) begin
        lock_fail = 1'b1;
        mode_next = MODE_IDLE;
        locked_next = 1'b0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode <= MODE_IDLE;
      gear <= 2'd0;
      locked <= 1'b0;
      entry <= 1'b0;
      settle <= 1'b0;
      words_steady <= 1'b0;
      words_previous <= {COARSE_RESET, 6'(MEDIUM_MID), 7'(FINE_MID)};
      coarse <= COARSE_RESET;
      coarse_thermometer <= thermometer(COARSE_RESET);
      medium_code <= 6'(MEDIUM_MID);
      blank <= '0;
      hold_count <= '0;
      loss_count <= '0;
      lock_count <= '0;
      gear_count <= '0;
      fallbacks <= '0;
      run_previous <= 1'b0;
    end else begin
      mode <= mode_next;
      gear <= gear_next;
      locked <= locked_next;
      entry <= entry_next;
      settle <= realign;
      words_steady <= !words_moved;
      words_previous <= {coarse, medium_code, fine};
      coarse <= coarse_next;
      coarse_thermometer <= thermometer(coarse_next);
      medium_code <= medium_next;
      blank <= blank_next;
      hold_count <= hold_count_next;
      loss_count <= loss_count_next;
      lock_count <= lock_count_next;
      gear_count <= gear_count_next;
      fallbacks <= fallbacks_next;
      run_previous <= run;
    end
  end

endmodule
