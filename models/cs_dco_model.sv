`timescale 1ns / 1ps

// Frequency is the code-0 frequency plus one step per coarse code, the steps from tilt_first up scaled by
// the tilt's table, the medium and fine codes around mid-scale, and the whole scaled by the trim's table.
// The phase is kept as an anchor (phase and time of the last change) and the frequency since then, as 64-bit
// real bit patterns.
module cs_dco_model (
  input  logic        bias_en,
  input  logic [5:0]  trim,
  input  logic [3:0]  tilt,
  input  logic [15:0] coarse,
  input  logic [5:0]  medium_code,
  input  logic [6:0]  fine,
  output logic [63:0] frequency_bits,
  output logic [63:0] anchor_phase_bits,
  output logic [63:0] anchor_time_bits
);

  // fitted per corner by model/fit_models.py (models/fit_<corner>.svh)
  real f_code [0:16];
  real medium_step_hz = 3.1e6;
  real fine_step_hz = 98.0e3;
  int  trim_fit = 21;
  int  tilt_fit = 8;
  int  tilt_first = 6;
  real trim_scale [0:63];
  real tilt_scale [0:15];
  real trimmed_step_hz = 50.0e6;    // the bench's own trimmed step at c_lo, kept for comparison

  // offset for test cases, moved by set_offset
  real offset_hz = 0.0;

  int  assertion_failures = 0;

  real frequency = 0.0;
  real anchor_phase = 0.0;
  real anchor_time = 0.0;

  initial begin
    for (int i = 0; i <= 16; i++)
      f_code[i] = 250.0e6 + 50.0e6 * i;
    for (int i = 0; i < 64; i++)
      trim_scale[i] = (15.0 + i) / (15.0 + trim_fit);
    for (int i = 0; i < 16; i++)
      tilt_scale[i] = tilt_factor(i);
    frequency_bits = $realtobits(0.0);
    anchor_phase_bits = $realtobits(0.0);
    anchor_time_bits = $realtobits(0.0);
  end

  // the upper cells' current by design, which the logic divides out of the step at c_hi
  function automatic real tilt_factor(input int code);
    return 0.85 + 0.02 * code;
  endfunction

  function automatic real code_frequency(input int code, input int tilt_code);
    real f;
    f = f_code[0];
    for (int i = 0; i < code; i++)
      f += (f_code[i + 1] - f_code[i]) * (i >= tilt_first ? tilt_scale[tilt_code] / tilt_scale[tilt_fit] : 1.0);
    return f;
  endfunction

  // the frequency that the codes ask for
  function automatic real word_frequency(input int code, input int medium_value, input int fine_code,
                                         input int trim_code, input int tilt_code);
    real current;
    current = trim_scale[trim_code] / trim_scale[trim_fit];
    return current * (code_frequency(code, tilt_code) + medium_step_hz * (medium_value - 32)
                              + fine_step_hz * (fine_code - 64)) + offset_hz;
  endfunction

  function automatic int thermometer_code(input logic [15:0] bits);
    int code;
    code = 0;
    while (code < 16 && bits[code] === 1'b1)
      code++;
    return code;
  endfunction

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      assertion_failures++;
      $display("dco model: %s at %0t", what, $realtime);
    end
  endtask

  // Unit current after a trim or tilt step, first order: the line lags, so a residue of settle_kick of the
  // unit current is left on the side of the old word and decays with settle_tau_s. Residues of successive
  // steps add. The frequency follows it in 10 ns steps until it falls under 1e-7.
  real  settle_tau_s = 2.0e-6;
  real  settle_kick = 0.005;
  real  residue = 0.0;
  real  residue_time = 0.0;
  int   trim_held = -1;
  int   tilt_held = -1;
  event kicked;

  function automatic real residue_at(input real at);
    return residue * $exp(-(at - residue_time) / settle_tau_s);
  endfunction

  function automatic real kick_of(input int word, input int held);
    if (held < 0 || word == held)
      return 0.0;
    return word > held ? -settle_kick : settle_kick;
  endfunction

  task automatic settle_words(input int trim_code, input int tilt_code, input real at);
    real step;
    step = kick_of(trim_code, trim_held) + kick_of(tilt_code, tilt_held);
    residue = residue_at(at) + step;
    residue_time = at;
    trim_held = trim_code;
    tilt_held = tilt_code;
    if (step != 0.0)
      -> kicked;
  endtask

  task automatic settle_off();
    residue = 0.0;
    trim_held = -1;
    tilt_held = -1;
  endtask

  always @(kicked)
    while (residue_at($realtime * 1.0e-9) > 1.0e-7 || residue_at($realtime * 1.0e-9) < -1.0e-7) begin
      #10;
      update();
    end

  real now;
  int  code;

  // phase moved at once, as a kick of charge on the ring
  task automatic kick(input real cycles);
    anchor_phase = anchor_phase + cycles;
    update();
  endtask

  task automatic set_offset(input real hz);
    offset_hz = hz;
    update();
  endtask

  always @(bias_en, trim, tilt, coarse, medium_code, fine)
    update();

  task automatic update();
    now = $realtime * 1.0e-9;
    anchor_phase = anchor_phase + frequency * (now - anchor_time);
    anchor_time = now;
    if (bias_en === 1'b1) begin
      code = thermometer_code(coarse);
      check("coarse word not a thermometer code", coarse === 16'((32'd1 << code) - 1));
      check($sformatf("unknown bank or trim bit (trim %b tilt %b medium %b fine %b)", trim, tilt, medium_code, fine),
            !$isunknown({trim, tilt, medium_code, fine}));
      settle_words(int'(trim), int'(tilt), now);
      frequency = word_frequency(code, int'(medium_code), int'(fine), int'(trim), int'(tilt)) * (1.0 + residue);
    end else begin
      settle_off();
      frequency = 0.0;
    end
    frequency_bits = $realtobits(frequency);
    anchor_phase_bits = $realtobits(anchor_phase);
    anchor_time_bits = $realtobits(anchor_time);
  endtask

endmodule
