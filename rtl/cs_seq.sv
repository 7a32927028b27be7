`timescale 1ns / 1ps

module cs_seq
  import cs_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       fcw_written,
  input  logic       cal_done,
  input  logic       cal_fail,
  input  logic       busy,
  output logic       cal_start,
  output logic       cal_load,
  output logic       run,
  output logic       hop,
  output logic       bypass_next,
  output logic [2:0] state
);

  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] CALIBRATE = 3'd2;
  localparam logic [2:0] PRESET = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] FAILED = 3'd5;

  // the divisions start one cycle after the load and may not show busy before then
  localparam int PRESET_WAIT = 3;

  logic [10:0] wait_count;

  assign run = state == ACQUIRE;

  // a hop restarts acquisition from the new preset, and a write before acquisition only moves the preset
  assign hop = state == ACQUIRE && fcw_written;

  // the bias filter's bypass stays closed while the bias settles and calibration runs, and opens as it ends
  assign bypass_next = enable && (state == OFF || state == SETTLE || (state == CALIBRATE && !cal_done));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      wait_count <= '0;
      cal_start <= 1'b0;
      cal_load <= 1'b0;
    end else begin
      cal_start <= 1'b0;
      cal_load <= 1'b0;
      if (!enable) begin
        state <= OFF;
      end else begin
        case (state)
          OFF: begin
            state <= SETTLE;
            wait_count <= 11'(BIAS_SETTLE);
          end

          SETTLE: begin
            wait_count <= wait_count - 1'b1;
            if (wait_count == 11'd1) begin
              state <= CALIBRATE;
              cal_start <= 1'b1;
            end
          end

          CALIBRATE: begin
            if (cal_done) begin
              state <= cal_fail ? FAILED : PRESET;
              cal_load <= !cal_fail;
              wait_count <= 11'(PRESET_WAIT);
            end
          end

          PRESET: begin
            if (wait_count != 0)
              wait_count <= wait_count - 1'b1;
            else if (!busy)
              state <= ACQUIRE;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
