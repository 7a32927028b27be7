`timescale 1ns / 1ps

module cs_cal
  import cs_pkg::*;
#(
  parameter int NT = 80
) (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      start,
  input  logic                      stop,
  input  logic [7:0]                count,
  input  logic [$clog2(NT+1)-1:0]   rising_index,
  input  logic [$clog2(NT+1)-1:0]   falling_index,
  output logic                      active,
  output logic                      active_next,
  output logic                      done,
  output logic                      fail,
  input  logic [5:0]                trim,
  input  logic [3:0]                tilt,
  output logic [5:0]                trim_code,
  output logic [3:0]                tilt_code,
  output logic [5:0]                trim_next,
  output logic [3:0]                tilt_next,
  output logic [4:0]                coarse,
  output logic [5:0]                medium_code,
  output logic [6:0]                fine_code,
  // results go straight to their registers as they are measured: 1 CFW, 2, 3 and 6 the steps at c_lo,
  // c_mid and c_hi, 4 the duty, 5 P_ref, 7 the medium step in fine codes
  input  logic [FCW_W-1:0]          cfw,
  output logic [2:0]                store,
  output logic [FCW_W-1:0]          value,

  // the shared serial unit
  output logic                      request,
  output logic                      request_divide,
  output logic [23:0]               request_a,
  output logic [23:0]               request_b,
  output logic [23:0]               request_c,
  input  logic                      taken,
  input  logic                      answer,
  input  logic [47:0]               product,
  input  logic [DUTY_W-1:0]         quotient
);

  localparam int INDEX_W = $clog2(NT + 1);
  localparam int SUM_W = INDEX_W + 7;
  localparam int DIFFERENCE_W = CAL_COUNT_W + 1;
  localparam int SETTLE_W = $clog2(CAL_SETTLE);
  localparam int POSITION_W = $clog2(CAL_SLOT_CYCLES);
  localparam int CYCLES_W = POSITION_W + 3;
  localparam int MEDIUM_SPAN_W = 10;
  localparam int MEDIUM_RATIO_FRAC = 10;
  localparam int RATIO_SHIFT = 4 + DUTY_W - MEDIUM_RATIO_FRAC;
  localparam int MEDIUM_SPAN_LIMIT = (1 << MEDIUM_SPAN_W) - 1;

  // six trim passes at c_lo, four tilt passes at c_hi, the steps at c_lo, c_mid and c_hi, then the medium and
  // fine spans at c_mid
  localparam logic [3:0] PASS_TILT = 4'd6;
  localparam logic [3:0] PASS_LOW = 4'd10;
  localparam logic [3:0] PASS_MIDDLE = 4'd11;
  localparam logic [3:0] PASS_HIGH = 4'd12;
  localparam logic [3:0] PASS_PERIOD = 4'd13;
  localparam logic [3:0] PASS_MEDIUM = 4'd14;
  localparam logic [3:0] PASS_FINE = 4'd15;

  // a second period pass moves the frequency by about 0.3 reference units, so the FREF phase rotates
  localparam logic [5:0] PERIOD_MEDIUM = 6'(MEDIUM_MID + 5);

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, EVALUATE, DIVIDE, CHECK, FINISH} state_t;

  state_t                   state;
  logic [3:0]               pass;
  logic [SETTLE_W-1:0]      settle;
  logic [CYCLES_W-1:0]      cycles;
  logic [CAL_COUNT_W-1:0]   lower_total;
  logic [CAL_COUNT_W-1:0]   upper_total;
  logic [CAL_COUNT_W-1:0]   period_total;
  logic [7:0]               count_previous;
  logic [DIFFERENCE_W-1:0]  raw_low;
  logic [DIFFERENCE_W-1:0]  raw_high;
  logic [MEDIUM_SPAN_W-1:0] raw_medium;
  logic                     fine_again;
  logic [SUM_W-1:0]         high_sum;
  logic [SUM_W-1:0]         low_sum;
  logic [6:0]               high_samples;
  logic [6:0]               low_samples;

  // 1 / (0.85 + 0.02 tilt) in UQ1.15
  function automatic logic [16:0] tilt_inverse(input logic [3:0] code);
    case (code)
      4'd0: tilt_inverse = 17'd38551;
      4'd1: tilt_inverse = 17'd37664;
      4'd2: tilt_inverse = 17'd36818;
      4'd3: tilt_inverse = 17'd36009;
      4'd4: tilt_inverse = 17'd35234;
      4'd5: tilt_inverse = 17'd34493;
      4'd6: tilt_inverse = 17'd33781;
      4'd7: tilt_inverse = 17'd33099;
      4'd8: tilt_inverse = 17'd32444;
      4'd9: tilt_inverse = 17'd31814;
      4'd10: tilt_inverse = 17'd31208;
      4'd11: tilt_inverse = 17'd30624;
      4'd12: tilt_inverse = 17'd30062;
      4'd13: tilt_inverse = 17'd29521;
      4'd14: tilt_inverse = 17'd28998;
      default: tilt_inverse = 17'd28494;
    endcase
  endfunction

  // words of the pass being measured
  logic [5:0] trial_trim;
  logic [3:0] trial_tilt;
  logic [4:0] pass_code;

  always_comb begin
    trial_trim = trim_code;
    trial_tilt = tilt_code;
    pass_code = CAL_C_MID;
    if (pass < PASS_TILT) begin
      trial_trim = trim_code | (6'd32 >> pass);
      trial_tilt = 4'(TILT_DEFAULT);
      pass_code = CAL_C_LO;
    end else if (pass < PASS_LOW) begin
      trial_tilt = tilt_code | (4'd8 >> (pass - PASS_TILT));
      pass_code = CAL_C_HI;
    end else if (pass == PASS_LOW) begin
      pass_code = CAL_C_LO;
    end else if (pass == PASS_HIGH) begin
      pass_code = CAL_C_HI;
    end
  end

  // Eight slots of a pass count c, c + 1, c + 1, c, c, c + 1, c + 1, c, so a settling tail common to both codes
  // cancels to first order. The bank switches between unlike slots and waits CAL_SWITCH_SETTLE uncounted.
  logic                    upper;
  logic                    upper_next;
  logic                    switching;
  logic [CYCLES_W-1:0]     cycles_next;

  assign upper = cycles[POSITION_W] ^ cycles[POSITION_W + 1];
  assign cycles_next = cycles + 1'b1;
  assign upper_next = cycles_next[POSITION_W] ^ cycles_next[POSITION_W + 1];
  assign switching = upper_next != upper;

  // edges counted over the slots, from the held count of each sample
  logic [7:0]              increment;
  logic [CAL_COUNT_W-1:0]  total_next;
  logic signed [DIFFERENCE_W-1:0] difference;
  logic                    within_target;

  assign increment = count - count_previous;
  assign total_next = (upper ? upper_total : lower_total) + CAL_COUNT_W'(increment);
  assign difference = $signed({1'b0, upper_total}) - $signed({1'b0, lower_total});
  assign within_target = difference <= $signed(DIFFERENCE_W'(CAL_CYCLES));

  // high and low times from the first two transitions of a sample
  logic both_edges;
  logic accumulate;

  assign both_edges = rising_index != INDEX_W'(NT) && falling_index != INDEX_W'(NT);
  assign accumulate = state == MEASURE && !upper && (pass == PASS_MIDDLE || pass == PASS_PERIOD);

  logic enough_samples;
  assign enough_samples = high_samples >= 7'(CAL_DUTY_SAMPLES) && low_samples >= 7'(CAL_DUTY_SAMPLES);

  // duty = high / (high + low), P_ref = (mean high + mean low) * count / 256 in UQ12.4, and the step at c_hi
  // with the upper cells' tilt divided out, one after another on the shared serial unit
  localparam int PERIOD_SHIFT = 6 + 8 - P_REF_FRAC;
  localparam int STEP_SHIFT = STEP_FRAC - 8;
  localparam int HIGH_SHIFT = 15 - STEP_SHIFT;

  logic [SUM_W:0] divide_sum;
  logic [1:0]     operation;
  logic           asked;

  assign divide_sum = {1'b0, high_sum} + {1'b0, low_sum};

  assign request = state == DIVIDE && !asked;
  assign request_divide = operation == 2'd0 || operation == 2'd3;
  always_comb begin
    request_a = 24'(divide_sum);
    request_b = '0;
    request_c = 24'(high_sum);
    if (operation == 2'd1)
      request_b = 24'(period_total);
    if (operation == 2'd2) begin
      request_a = 24'(tilt_inverse(tilt_code));
      request_b = 24'(raw_high);
    end
    if (operation == 2'd3) begin
      request_a = difference > 0 ? 24'(difference) << RATIO_SHIFT : '0;
      request_c = (24'(raw_medium) << 7) - 24'(raw_medium);
    end
  end

  // The fine pass runs twice into the same totals, which then stay in place through the divides, so its
  // difference is read there. The ratio (medium span * 127) / (fine sum * 16) arrives as UQ6.10 in the
  // quotient's upper 16 bits, and a divisor of zero saturates it.
  logic [6:0] ratio_rounded;
  logic       ratio_inside;

  assign ratio_rounded = 7'(({1'b0, quotient} + 17'(1 << (MEDIUM_RATIO_FRAC - 1))) >> MEDIUM_RATIO_FRAC);
  assign ratio_inside = ratio_rounded >= 7'(MEDIUM_RATIO_MIN) && ratio_rounded <= 7'(MEDIUM_RATIO_MAX);

  // presets c_mid + round(FCW - CFW) of FCW 9.0 and 18.0 against the codes
  function automatic logic preset_inside(input logic [FCW_W-1:0] word, input logic [FCW_W-1:0] centre);
    logic signed [FCW_W+1:0] offset;
    logic signed [FCW_W+1:0] whole;
    logic signed [FCW_W+1:0] code;
    offset = $signed({2'b0, word}) - $signed({2'b0, centre}) + $signed((FCW_W+2)'(1 << (FCW_FRAC - 1)));
    whole = offset >>> FCW_FRAC;
    code = whole + $signed((FCW_W+2)'(CAL_C_MID));
    preset_inside = code >= 0 && code <= $signed((FCW_W+2)'(NC));
  endfunction

  localparam logic signed [DIFFERENCE_W:0] TOLERANCE = (DIFFERENCE_W+1)'(CAL_RAIL_TOLERANCE);

  logic trim_on_rail;
  logic tilt_on_rail;
  logic signed [DIFFERENCE_W:0] low_error;
  logic signed [DIFFERENCE_W:0] high_error;

  assign low_error = $signed({1'b0, raw_low}) - (DIFFERENCE_W+1)'(CAL_CYCLES);
  assign high_error = $signed({1'b0, raw_high}) - (DIFFERENCE_W+1)'(CAL_CYCLES);
  assign trim_on_rail = (trim_code == 6'd0 || trim_code == 6'd63)
                        && (low_error > TOLERANCE || low_error < -TOLERANCE);
  assign tilt_on_rail = (tilt_code == 4'd0 || tilt_code == 4'd15)
                        && (high_error > TOLERANCE || high_error < -TOLERANCE);

  assign active = state != IDLE;

  // bank words after this edge, for the logic's output registers
  always_comb begin
    case (state)
      IDLE: active_next = start && !stop;
      SETTLE, MEASURE, EVALUATE, DIVIDE, CHECK: active_next = !stop;
      default: active_next = 1'b0;
    endcase
  end

  assign trim_next = stop ? trim : state == SETTLE ? trial_trim : state == CHECK ? trim_code : trim;
  assign tilt_next = stop ? tilt : state == SETTLE ? trial_tilt : state == CHECK ? tilt_code : tilt;

  // calibration's registers stand still between runs
  logic clock_active;

  cs_clock_gate gate (
    .clk,
    .rst_n,
    .enable(state != IDLE || start || done),
    .gated(clock_active)
  );

  always_ff @(posedge clock_active or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      pass <= '0;
      settle <= '0;
      cycles <= '0;
      lower_total <= '0;
      upper_total <= '0;
      period_total <= '0;
      count_previous <= '0;
      trim_code <= '0;
      tilt_code <= '0;
      raw_low <= '0;
      raw_high <= '0;
      raw_medium <= '0;
      fine_again <= 1'b0;
      high_sum <= '0;
      low_sum <= '0;
      high_samples <= '0;
      low_samples <= '0;
      done <= 1'b0;
      fail <= 1'b0;
      operation <= '0;
      asked <= 1'b0;
      store <= '0;
      value <= '0;
      coarse <= CAL_C_MID;
      medium_code <= 6'(MEDIUM_MID);
      fine_code <= 7'(FINE_MID);
    end else begin
      count_previous <= count;
      store <= '0;
      done <= 1'b0;

      // a stop leaves the result registers as they were and hands the banks back
      if (stop)
        state <= IDLE;
      else case (state)
        IDLE: begin
          if (start) begin
            state <= SETTLE;
            pass <= '0;
            cycles <= '0;
            settle <= SETTLE_W'(CAL_SETTLE - 1);
            trim_code <= '0;
            tilt_code <= '0;
            fail <= 1'b0;
            fine_again <= 1'b0;
          end
        end

        // the words reach the banks a cycle later and the count two cycles after that
        SETTLE: begin
          coarse <= pass_code + 5'(upper && pass < PASS_MEDIUM);
          medium_code <= pass == PASS_PERIOD ? PERIOD_MEDIUM
                       : pass == PASS_MEDIUM ? (upper ? 6'(CAL_MEDIUM_HIGH) : 6'(CAL_MEDIUM_LOW)) : 6'(MEDIUM_MID);
          fine_code <= pass != PASS_FINE ? 7'(FINE_MID) : upper ? 7'(FINE_MAX) : 7'd0;
          if (settle == '0)
            state <= MEASURE;
          else
            settle <= settle - 1'b1;
          if (cycles == '0 && !fine_again) begin
            lower_total <= '0;
            upper_total <= '0;
          end
          if (cycles == '0 && (pass == PASS_MIDDLE || pass == PASS_PERIOD)) begin
            high_sum <= '0;
            low_sum <= '0;
            high_samples <= '0;
            low_samples <= '0;
          end
        end

        MEASURE: begin
          if (upper)
            upper_total <= total_next;
          else
            lower_total <= total_next;
          cycles <= cycles_next;
          if (cycles == '1) begin
            state <= EVALUATE;
          end else if (switching) begin
            state <= SETTLE;
            settle <= SETTLE_W'(CAL_SWITCH_SETTLE - 1);
          end
          if (accumulate && both_edges) begin
            // a rising edge nearer the chain's start leaves a low interval behind it
            if (rising_index < falling_index) begin
              if (low_samples < 7'(CAL_DUTY_SAMPLES)) begin
                low_sum <= low_sum + SUM_W'(falling_index - rising_index);
                low_samples <= low_samples + 1'b1;
              end
            end else if (high_samples < 7'(CAL_DUTY_SAMPLES)) begin
              high_sum <= high_sum + SUM_W'(rising_index - falling_index);
              high_samples <= high_samples + 1'b1;
            end
          end
        end

        // the middle pass stores CFW on a first cycle here, marked by settle, and its step on the second
        EVALUATE: begin
          if (pass == PASS_MIDDLE && settle == '0) begin
            settle <= SETTLE_W'(1);
            store <= 3'd1;
            value <= FCW_W'(lower_total) << (FCW_FRAC - 8);
            period_total <= lower_total;
          end else if (pass == PASS_FINE && !fine_again) begin
            fine_again <= 1'b1;
            settle <= SETTLE_W'(CAL_SWITCH_SETTLE - 1);
            cycles <= '0;
            state <= SETTLE;
          end else if (pass == PASS_FINE) begin
            if (fail)
              state <= CHECK;
            else
              state <= DIVIDE;
            operation <= '0;
            asked <= 1'b0;
          end else begin
            settle <= SETTLE_W'(CAL_SETTLE - 1);
            cycles <= '0;
            state <= SETTLE;
            pass <= pass + 1'b1;
            if (pass < PASS_TILT && within_target)
              trim_code <= trial_trim;
            if (pass >= PASS_TILT && pass < PASS_LOW && within_target)
              tilt_code <= trial_tilt;
            if (pass == PASS_LOW) begin
              raw_low <= DIFFERENCE_W'(difference);
              store <= 3'd2;
              value <= FCW_W'(STEP_W'(DIFFERENCE_W'(difference)) << STEP_SHIFT);
            end
            if (pass == PASS_MIDDLE) begin
              store <= 3'd3;
              value <= FCW_W'(STEP_W'(DIFFERENCE_W'(difference)) << STEP_SHIFT);
            end
            if (pass == PASS_HIGH) begin
              raw_high <= DIFFERENCE_W'(difference);
              // the middle pass's samples serve unless they were too few
              if (enough_samples)
                pass <= PASS_MEDIUM;
            end
            if (pass == PASS_PERIOD) begin
              period_total <= lower_total;
              fail <= !enough_samples;
            end
            if (pass == PASS_MEDIUM)
              raw_medium <= difference < 0 ? '0 : difference > DIFFERENCE_W'(MEDIUM_SPAN_LIMIT)
                          ? MEDIUM_SPAN_W'(MEDIUM_SPAN_LIMIT) : MEDIUM_SPAN_W'(difference);
          end
        end

        DIVIDE: begin
          if (taken)
            asked <= 1'b1;
          if (answer) begin
            asked <= 1'b0;
            operation <= operation + 1'b1;
            case (operation)
              2'd0: begin
                store <= 3'd4;
                value <= FCW_W'(quotient);
              end
              2'd1: begin
                store <= 3'd5;
                value <= FCW_W'(P_REF_W'(product >> PERIOD_SHIFT));
              end
              2'd2: begin
                store <= 3'd6;
                value <= FCW_W'(STEP_W'(product >> HIGH_SHIFT));
              end
              default: begin
                store <= ratio_inside ? 3'd7 : 3'd0;
                value <= FCW_W'(ratio_rounded);
                fail <= !ratio_inside;
                state <= CHECK;
              end
            endcase
          end
        end

        CHECK: begin
          coarse <= CAL_C_MID;
          medium_code <= 6'(MEDIUM_MID);
          fine_code <= 7'(FINE_MID);
          if (trim_on_rail || tilt_on_rail || !preset_inside(FCW_MIN, cfw) || !preset_inside(FCW_MAX, cfw))
            fail <= 1'b1;
          state <= FINISH;
        end

        FINISH: begin
          done <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
