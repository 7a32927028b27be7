`timescale 1ns / 1ps

package cs_pkg;

  // fixed-point formats
  localparam int FCW_W = 21;          // UQ5.16
  localparam int FCW_FRAC = 16;
  localparam int PHASE_W = 24;        // UQ8.16, modulo 256 UI
  localparam int PHASE_FRAC = 16;
  localparam int PHE_W = 18;          // signed 8.10 UI
  localparam int PHE_FRAC = 10;
  localparam int FE_W = 20;           // signed 10.10 FCW units
  localparam int RECIP_W = 24;        // UQ0.24, 1/P per stage
  localparam int INVERSE_W = 24;      // UQ0.28, 1/P_ref per stage
  localparam int INVERSE_FRAC = 28;
  localparam int P_REF_W = 16;        // UQ12.4 stages
  localparam int P_REF_FRAC = 4;
  localparam int DUTY_W = 16;         // UQ0.16 of the CKV period
  localparam int STEP_W = 16;         // UQ2.14 FCW units per coarse code
  localparam int STEP_FRAC = 14;
  localparam int GAIN_W = 19;         // UQ11.8 fine codes per FCW unit
  localparam int GAIN_FRAC = 8;
  localparam int LIMIT_W = 12;        // UQ2.10
  localparam int COEF_FRAC = 12;
  localparam int CODES_W = 26;        // signed 17.8 fine codes
  localparam int CODES_FRAC = 8;
  localparam int FAST_W = 28;         // signed 15.12 fine codes
  localparam int FAST_FRAC = 12;
  localparam int INTEGRAL_W = 36;     // signed 15.20 fine codes
  localparam int INTEGRAL_FRAC = 20;
  localparam int INTEGRAL_WORD_W = INTEGRAL_W - INTEGRAL_FRAC;

  // datapath widths from the ranges of the words, each word saturated at the top of its range
  localparam int GAIN_USED_W = 18;    // at most 1024 fine codes per FCW unit, a step of 0.5 or more
  localparam int RECIP_USED_W = 20;   // 1/P under 1/16, a CKV period of 16 stages or more

  // the shared multiplier: a signed operand times an unsigned gain
  localparam int PRODUCT_X_W = 17;
  localparam int PRODUCT_G_W = 14;

  // loop filter alpha + rho z^-INTEGRAL_DELAY / (1 - z^-1), coefficients in units of 2^-12
  /* verilator lint_off UNUSEDPARAM */
  // read by the loop model and the testbenches, not by the logic
  // the fine word follows the registered phase error, so it changes on the second falling edge after the
  // capture and sample k + LOOP_DELAY sees it for half a period plus FREF_D
  localparam int LOOP_DELAY = 3;
  localparam int INTEGRAL_DELAY = 1;
  /* verilator lint_on UNUSEDPARAM */
  localparam int ALPHA_GEAR0 = 768;   // 1/8 + 1/16
  localparam int RHO_GEAR0 = 32;      // 1/128
  localparam int ALPHA_GEAR1 = 528;   // 1/8 + 1/256
  localparam int RHO_GEAR1 = 20;      // 1/256 + 1/1024
  localparam int ALPHA_GEAR2 = 320;   // 1/16 + 1/64
  localparam int RHO_GEAR2 = 5;       // 1/1024 + 1/4096

  // banks
  localparam int NC = 16;
  localparam int MEDIUM_MAX = 63;
  localparam int FINE_MAX = 127;
  localparam int MEDIUM_MID = 32;
  localparam int FINE_MID = 64;
  localparam int FINE_PER_COARSE = 512;    // I_u / I_F
  localparam int FINE_PER_MEDIUM = 32;     // I_M / I_F, the transfer until calibration measures it
  localparam int MEDIUM_RATIO_MIN = 8;
  localparam int MEDIUM_RATIO_MAX = 63;
  localparam int FINE_TRANSFER_HIGH = 96;
  localparam int FINE_TRANSFER_LOW = 32;
  localparam int FALLBACK_LIMIT = 4;

  // calibration codes, the same as benches/dco.sp
  localparam logic [4:0] CAL_C_LO = 5'd3;
  localparam logic [4:0] CAL_C_MID = 5'd6;
  localparam logic [4:0] CAL_C_HI = 5'd10;
  // medium codes of the ratio pass, 32 apart around mid-scale
  localparam logic [5:0] CAL_MEDIUM_LOW = 6'd16;
  localparam logic [5:0] CAL_MEDIUM_HIGH = 6'd48;
  localparam int CAL_CYCLES = 256;            // one CKV period per reference period counts 256
  // each code counted in four slots of 64 cycles, as c, c + 1, c + 1, c twice
  localparam int CAL_SLOT_CYCLES = 64;
  // A trim step leaves a residue on the bias line that the bias bench reads on transistors: 320 cycles leave
  // at most 0.37 of a count at c_hi (900 MHz) in a plain 256-cycle window at every corner and crossing
  // (ss_m40C_1v14 needs 298), and the interleaved slots cancel most of what is left. The logic bench's model
  // (0.5 % with tau = 2 us) moves the step at c_hi by 309 r counts in the slots, 1.54 e^-3.2 = 0.06 counts.
  localparam int CAL_SETTLE = 320;            // benches/bias.sp cal_settle
  // three cycles to the count and the coarse DAC's 80 ns after each coarse switch inside a pass
  localparam int CAL_SWITCH_SETTLE = 8;
  localparam int CAL_RAIL_TOLERANCE = 5;      // 2 % of 256
  localparam int CAL_DUTY_SAMPLES = 64;
  localparam int CAL_COUNT_W = 14;            // 256 cycles at the top code's 1.3 GHz
  localparam int TILT_DEFAULT = 8;
  // The trim legs' filtered gate line slews and settles to 0.1 % in under 14 us at every corner. 1024 cycles
  // (20.5 us) and the first pass's CAL_SETTLE then leave under 1e-5 at the first count, 0.003 counts at c_hi,
  // and a first-order start from zero with tau = 2 us needs only 387 cycles for half a count.
  localparam int BIAS_SETTLE = 1024;          // reference cycles after bias_en

  // modes
  localparam logic [1:0] MODE_IDLE = 2'd0;
  localparam logic [1:0] MODE_COARSE = 2'd1;
  localparam logic [1:0] MODE_MEDIUM = 2'd2;
  localparam logic [1:0] MODE_FINE = 2'd3;

  // register addresses
  localparam logic [5:0] ADDR_CTRL = 6'h00;
  localparam logic [5:0] ADDR_FCW = 6'h01;
  localparam logic [5:0] ADDR_GEAR_HOLD = 6'h02;
  localparam logic [5:0] ADDR_PHASE_OFFSET = 6'h03;
  localparam logic [5:0] ADDR_P_REF = 6'h04;
  localparam logic [5:0] ADDR_COARSE_STEP = 6'h05;
  localparam logic [5:0] ADDR_CFW = 6'h06;
  localparam logic [5:0] ADDR_C_MID = 6'h07;
  localparam logic [5:0] ADDR_TRIM = 6'h08;
  localparam logic [5:0] ADDR_TILT = 6'h09;
  localparam logic [5:0] ADDR_DUTY = 6'h0A;
  localparam logic [5:0] ADDR_PRESET = 6'h0B;
  localparam logic [5:0] ADDR_FE_LIMIT = 6'h0C;
  localparam logic [5:0] ADDR_PHE_LIMIT = 6'h0D;
  localparam logic [5:0] ADDR_HOLD = 6'h0E;
  localparam logic [5:0] ADDR_STATUS = 6'h10;
  localparam logic [5:0] ADDR_WORDS = 6'h11;
  localparam logic [5:0] ADDR_PHE = 6'h12;
  localparam logic [5:0] ADDR_FE = 6'h13;
  localparam logic [5:0] ADDR_RECIP = 6'h14;
  localparam logic [5:0] ADDR_GAIN = 6'h15;
  localparam logic [5:0] ADDR_AUTO_PRESET = 6'h16;
  localparam logic [5:0] ADDR_SEQUENCE = 6'h17;
  localparam logic [5:0] ADDR_STEP_LO = 6'h18;
  localparam logic [5:0] ADDR_STEP_MID = 6'h19;
  localparam logic [5:0] ADDR_STEP_HI = 6'h1A;
  localparam logic [5:0] ADDR_MEDIUM_RATIO = 6'h1B;

  // reset values
  localparam logic [FCW_W-1:0] FCW_RESET = 21'h0D_0000;         // 13.0
  localparam logic [FCW_W-1:0] FCW_MIN = 21'h09_0000;           // 9.0
  localparam logic [FCW_W-1:0] FCW_MAX = 21'h12_0000;           // 18.0
  localparam logic [FCW_W-1:0] CFW_RESET = 21'h0D_0000;         // 13.0
  localparam logic [4:0] C_MID_RESET = 5'd8;
  localparam logic [4:0] COARSE_RESET = C_MID_RESET;          // FCW_RESET equals CFW_RESET
  localparam logic [P_REF_W-1:0] P_REF_RESET = 16'd12800;       // 800 stages
  localparam logic [STEP_W-1:0] STEP_RESET = 16'h4000;          // 1.0
  localparam logic [DUTY_W-1:0] DUTY_RESET = 16'h8000;          // 0.5
  localparam logic [5:0] TRIM_RESET = 6'd32;
  localparam logic [3:0] TILT_RESET = 4'd8;
  localparam logic [LIMIT_W-1:0] FE_COARSE_LIMIT_RESET = 12'd768;  // 0.75
  localparam logic [LIMIT_W-1:0] FE_MEDIUM_LIMIT_RESET = 12'd96;   // 0.094
  localparam logic [LIMIT_W-1:0] PHE_LOSS_LIMIT_RESET = 12'd512;   // 0.5 UI
  localparam logic [LIMIT_W-1:0] PHE_LOCK_LIMIT_RESET = 12'd102;   // 0.1 UI
  localparam logic [7:0] COARSE_HOLD_RESET = 8'd4;
  localparam logic [7:0] MEDIUM_HOLD_RESET = 8'd8;
  localparam logic [7:0] GEAR_HOLD_RESET = 8'd16;
  localparam logic [7:0] LOSS_HOLD_RESET = 8'd16;

  localparam logic [INVERSE_W-1:0] INVERSE_RESET =
      INVERSE_W'((64'd1 << (INVERSE_FRAC + P_REF_FRAC)) / 64'(P_REF_RESET));
  localparam logic [RECIP_W-1:0] RECIP_RESET =
      RECIP_W'((64'(FCW_RESET) * 64'(INVERSE_RESET)) >> (FCW_FRAC + INVERSE_FRAC - 24));
  localparam logic [GAIN_W-1:0] GAIN_RESET =
      GAIN_W'((64'(FINE_PER_COARSE) << (STEP_FRAC + GAIN_FRAC)) / 64'(STEP_RESET));

endpackage
