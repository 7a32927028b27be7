# catch-step

catch-step is a 450 to 900 MHz divider-less all-digital fractional-N PLL that clocks one tile of an
accelerator and hops between voltage-frequency points in microseconds. It runs from a 50 MHz reference on
IHP SG13G2 at 1.2 V ±5 % from −40 to 125 °C. The coarse step of its ring DCO is trimmed equal to the
reference, so the integer part of the frequency command word (FCW, 9.0 to 18.0) presets the coarse word
directly, and a lock controller then walks Coarse, Medium and Fine with filter gears.

```
            reg bus ─► catch_step_ctrl (SystemVerilog, clocked by FREF)
                        RPA, PD, TDC decode, controller, filter, normaliser, registers
                 vpa_q[7:0] ▲   ▲ tdc_q[79:0], sel     │ trim, tilt, coarse[15:0], medium[5:0], fine[6:0]
FREF ─┬─► retimer ─CKR─► VPA sample                     ▼
      ├─► TDC flop bank ◄─ TDC chain ◄─ gate ◄─┐   bias+trim ─► coarse, medium, fine DACs ─► control mirror
      └─► delay line ─► FREF_D                 │                                                  │
              VPA counter ◄─────────────────── CKV ◄──────────────── ring DCO ◄───────────────────┘
              output buffer ◄─────────────────┘─► CKOUT ─► tile clock-tree stub
```

## Results

Figures at the typical corner (tt, 1.20 V, 25 °C) unless a corner is named. "Schematic" means the
transistor netlists in `spice/` with estimated wire loads; no block is drawn yet. Each figure names the run
that made it; `signoff run signoff/catch_step.toml` makes all of them again.

| figure | value | limit | source |
|---|---|---|---|
| lowest frequency, code 0, medium and fine at mid-scale (MHz) | 357.0 / 369.7 / 376.2 | ≤ 450 | dco bench, tt / ss / ff, schematic |
| highest frequency, code 16 (MHz) | 1147.8 / 1146.6 / 1180.1 | ≥ 900 | dco bench, tt / ss / ff, schematic |
| coarse step within 450 to 900 MHz, nominal (MHz) | 46.9–50.7 / 47.6–49.5 / 47.8–54.6 | 44 to 56 | dco bench, tt / ss / ff, schematic |
| coarse step with 8 mismatch samples at ff (MHz) | 40.9–55.6 | 44 to 56 | dco bench, ff, fixed seeds, schematic |
| medium span (coarse steps) | 2.76 / 2.75 / 3.20 | ≥ 2 | dco bench, schematic |
| fine span (medium steps) | 3.08 / 3.18 / 3.01 | ≥ 2 | dco bench, schematic |
| unstarved ring (GHz) | 4.31 / 2.97 / 6.07 | ≥ 2.7 at ss | dco bench, schematic |
| ring power at 900 MHz (mW) | 0.455 | ≤ 2.5 (plan) | dco bench, tt, schematic |
| TDC span (ps) | 1891 / 2663 / 1428 | ≥ 1111 | tdc bench, tt / ss / ff, schematic |
| TDC stage (ps) | 23.9 / 33.7 / 18.1 | ≤ 35 at ss (plan) | tdc bench, schematic |
| TDC power with its gate (µW) | 250 | ≤ 1000 (plan) | tdc bench, tt, schematic |
| count slips over a FREF phase sweep, 32 points | 0 / none (time limit) / 0 | 0 | phase bench, tt / ss / ff, schematic |
| output duty at the stub end, 450 / 900 MHz (%) | 49.9 / 49.8 | 45 to 55 (plan) | outbuf bench, tt, schematic |
| unknown logic outputs after reset | 0 | 0 | logic bench (Icarus) |
| settling run: lock from a 0.25 UI error in gear 0 | locked at tt, ss and ff, 120 ns after realignment | ten cycles under 0.1 UI, within 300 kHz | loop bench, settling run: behavioural oscillator and phase domain fitted at the corner, real logic |
| closed loop with every block as transistors | not locked: CKV starts near 1.45 GHz and drifts to 685 MHz over 200 ns (ss) | right count and sign | loop bench, transistor run, tt and ss, schematic |

Rows not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.
The sign-off command `signoff` is a tool this project needs; only a last line of `SIGNOFF PASS` from
`signoff run` is signed off, and `SIGNOFF OPEN` means that every failing row is on the pending list.

## Set-up

```
make sim     # the closed loop at the typical corner, with its figures
make test    # unit tests, logic benches, then signoff run on each configuration
```

Both need ngspice with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, the kit under `$PDK_ROOT`
and the `signoff` command. `.ci/run` installs the Python packages (numpy, pytest) and runs `make test`.

## Changes from the LC original

The loop follows "3.2-to-4.6 GHz fast-settling all-digital fractional-N PLL with feed-forward tuning-word
presetting" (sections 2.1 to 2.3). Three things changed, each for the tile clock:
- A current-starved three-stage ring replaces the LC tank. A tile has no room for an inductor, and a
  voltage-frequency point needs a 2:1 range, which a ring covers with one bank.
- The coarse cells are unit currents sized one by one for a constant 50 MHz step, in place of varactor
  widths. A ring's frequency follows its starving current, so the sizing moves from capacitance to current,
  and one trim of the unit current with a tilt of the upper cells holds the step at every corner.
- The loop logic is on the die, synthesised at 50 MHz, in place of an FPGA.

## Closed-loop runs

The whole loop on transistors (ring, DACs, bias, TDC, retimer, VPA, output buffer and stub, with the real
logic in ngspice's d_cosim under Icarus) runs at about 10 s of CPU time per nanosecond on a shared machine (about 3.5 minutes a reference cycle), so the
run that the specification describes (preset codes and node voltages, 0.25 UI phase error, gear 0, ten
settled cycles) takes over 30 minutes a corner. The loop bench therefore uses the two-run form:
- the settling run, with the behavioural oscillator (`benches/beh_dco.sp`, its code table, medium and fine
  steps measured by `benches/dco.sp` at the corner) and the behavioural phase domain (`tb/beh_phase.sv`, its
  stage delay measured by `benches/tdc.sp`) around the real logic, from the preset with a 0.25 UI phase
  error in gear 0 until ten cycles are settled;
- a transistor run of 12 reference cycles started from the settled words and the
  oscillator's operating point at them, with a 0.1 UI offset, which shows the count (every phase advance
  equal to FCW) and the sign of the correction, and gives spur and power.
`loop.locked` is 1 only when the settling run locks and the transistor run shows the right count and sign.

The transistor run does not lock yet. The oscillator does not hold the operating point that the run starts
from: at ss its CKV starts near 1.45 GHz and drifts down through 900 MHz to 685 MHz over 200 ns, so the
logic reads phase advances far from FCW, the fine word runs to its rails, and the run stops before the
count, correction, spur and power are judged. The behavioural settling runs lock at tt, ss and ff, and the
phase bench decodes every point correctly at tt and ff, so the fault lies in how the transistor oscillator
starts inside the loop deck. `lock_typical` and `power` stay in `signoff/pending` with that reason.

CPU time at tt, one thread, on a machine shared with other runs: `tdc.sp` 52 s, `phase.sp` 19 minutes,
`dco.sp` about 7 minutes, the settling run about 1 minute, and the 12-cycle transistor run about 45 minutes.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `catch_step_analog` joining them |
| `benches/` | ngspice decks: dco, tdc, phase, outbuf, the loop decks and their behavioural models |
| `rtl/` | the loop logic, one module a file |
| `tb/` | logic testbenches and the cosimulation wrapper |
| `model/` | the command bench `corner.py`, measurement code, the gear model |
| `tests/` | pytest suites and their cases |
| `doc/` | design review, design failures, registers, phase domain |
| `signoff/` | the configuration, the locked limits and the pending list |
