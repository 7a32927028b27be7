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

Each figure names its corner (tt 1.20 V 25 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), the bench that made it
and its source. "Schematic" means the transistor netlists in `spice/` with estimated wire loads, "extracted"
the drawn cells with their extracted capacitance, and "model" the loop model or the logic around the fitted
real-number models. The figures come from `signoff sim signoff/catch_step.toml BENCH --corner X` runs of
the blocks as committed; `signoff run` on each configuration makes all of them again.

| figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency, code 0, medium and fine at mid-scale (MHz) | 356.8 | 375.6 | 376.2 | ≤ 450 | dco, schematic |
| highest frequency, code 16 (MHz) | 1148.4 | 1157.2 | 1190.2 | ≥ 900 | dco, schematic |
| coarse step within 450 to 900 MHz, nominal (MHz) | 46.9–50.6 | 47.1–49.5 | 47.3–54.6 | 44 to 56 | dco, schematic |
| coarse step with mismatch, 8 seeds (MHz) | 44.8–51.0 | 46.0–51.3 | 46.5–55.7 | 44 to 56 | dco, schematic, fixed seeds |
| medium span (coarse steps) | 2.81 | 2.84 | 3.09 | ≥ 2 | dco, schematic |
| fine span (medium steps) | 2.64 | 3.75 | 2.71 | ≥ 2 | dco, schematic |
| unstarved ring, CKV loaded (MHz) | 4141 | 2831 | 5891 | ≥ 2700 | ring, extracted |
| coarse DAC settling, nine codes up and down (ns) | 34 | 38 | 30 | ≤ 80 | coarse_dac, extracted |
| TDC span (ps) | 1891 | 2663 | 1428 | ≥ 1111 | tdc, schematic |
| TDC word bubbles | 0 | 0 | 0 | 0 | tdc, schematic |
| count slips over a FREF phase sweep, 20 points | 0 | 0 | 0 | 0 | phase, schematic |
| fine-gear bandwidth, 450 / 900 MHz (MHz) | 0.91 / 0.93 | 0.93 / 0.94 | 1.08 / 1.00 | 0.75 to 1.25 | model |
| fine-gear peaking, 450 / 900 MHz (dB) | 0.79 / 0.78 | 0.78 / 0.78 | 0.71 / 0.75 | ≤ 2 | model |
| hop 450 to 900 MHz, within 300 kHz (µs) | 0.62 | 0.62 | 0.94 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| hop 900 to 450 MHz, within 300 kHz (µs) | 0.66 | 0.50 | 1.02 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| integrated jitter at 900 MHz, 10 kHz to 25 MHz, estimate (ps) | 114.8 | | | ≤ 15 | model, noise budget from ring ISF and .noise |
| settling run: lock from 0.25 UI in gear 0 | locked, 120 ns | locked, 120 ns | locked, 120 ns | ten cycles under 0.1 UI, within 300 kHz | loop, settling run: behavioural DCO around the real logic |
| transistor run: count, sign, start (`loop.locked`) | 1 | 1 | 1 | 1 | loop, transistor run, schematic |
| reference spur at 900 MHz, last ten cycles (dBc) | −47.5 | −43.6 | −43.9 | ≤ −35 | loop, transistor run, schematic |
| power at 900 MHz, both supplies (mW) | 1.74 | 1.68 | 1.85 | ≤ 20 (12 stretch) | loop, transistor run, schematic |
| CKV 10 to 20 ns against the last ten cycles (%) | −0.30 | −0.09 | −0.32 | within ±1 | loop, transistor run, schematic |
| fine word's answer to a one-code medium step, transistors against model (%) | 37.2 | 39.5 | 36.4 | ≤ 20 | loop, stepped transistor run against the fitted models |
| logic testbench failures, 79 cases | 0 | | | 0 | logic, model |
| logic outputs unknown after reset | 0 | | | 0 | logic (Icarus) |
| output duty at the stub end, 450 / 900 MHz (%) | 49.9 / 49.8 | | | 45 to 55 (plan) | outbuf, schematic |
| drawn area, ring / coarse DAC (µm²) | 3002 / 22792 | | | reported | layout |

`doc/tuning_curves.png` shows the coarse tuning curves of that run's nominal dco runs (`model/plot_tuning.py`).
The transistor loop run (every analog block as transistors, the real logic) is judged by `loop.locked`,
`loop.spur_dbc`, `loop.power_mw` and `loop.start_error_pct`; its figures are in the section Closed-loop
runs. The model, phase, dco and tdc figures are those of the last whole sign-off run, described below.
The jitter estimate misses its row by a factor of eight. The thermal noise of the bias cell, which every DAC
cell mirrors into the ring's control current, sets most of it (see `doc/phase_noise.png` and `doc/failure_jitter.rst`). The logic goes through the stock OpenROAD flow
to a routed layout with no routing or antenna violation in 30.5 minutes (`make flow`, the bench `flow`, see
`doc/flow.rst`). On its extracted layout the worst setup slack is 0.924 ns at the slow corner and the worst hold
slack 0.073 ns at the fast corner, and it takes 10.87 mW at tt from a gate-level simulation over a lock and two
hops (an estimate).

`make crossings` runs each block's shortest bench once at four crossings outside the sign-off run: slow and
cold, fast and hot at 1.14 V, and ss and ff transistors with the other extreme of the passives. The results,
failures too, are in `doc/crossings.rst`. The trim's span is short at both temperature crossings, and at slow
and cold the top coarse codes compress to 24 MHz steps; both are on the pending list.

The whole `.ci/run` on a clean clone took 62 minutes on 8 cores, with the transistor loop runs setting the
time. It ended SIGNOFF PASS for `dco_core`. For `catch_step` every failing row was on the pending list, and
the medium-mirror and fine-DAC faults were caught. The logic fault's patch no longer applied to the duty
divider's lines, which the smaller logic had moved, so that run ended SIGNOFF FAIL on the faults group. The
patch was rebased with the same slip. A run of the faults group alone on a clean clone
(`signoff run signoff/catch_step.toml --only faults`) showed `logic_bench` failing with eight failures on the
patched copy, but its clean baseline, which repeats the dco bench's 27 runs, had not finished when this
was written, so the group's verdict at this commit is not yet on record.

Rows not met or not built yet are listed, with their reasons, in `signoff/pending`, which CI prints.
The sign-off command `signoff` is a tool this project needs; only a last line of `SIGNOFF PASS` from
`signoff run` is signed off, and `SIGNOFF OPEN` means that every failing row is on the pending list.

## Set-up

```
make sim     # the closed loop at the typical corner, with its figures
make test    # unit tests, logic benches, then signoff run on each configuration
```

Both need ngspice with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, KLayout with its Python
module, the kit under `$PDK_ROOT` and the `signoff` command. `.ci/run` installs the Python packages (numpy,
pytest, and klayout when `$PYTHON_EXE` has none) and runs `make test`, which builds the layouts and runs
`signoff run` on `signoff/catch_step.toml` and `signoff/dco_core.toml` side by side.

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
logic in ngspice's d_cosim under Icarus) costs about 8 s of CPU time a nanosecond at tt, so the run that the
specification describes takes over 30 minutes a corner. The loop bench therefore uses the two-run form:
- the settling run, with the behavioural oscillator (`benches/beh_dco.sp`, its code table, medium and fine
  steps measured by `benches/dco.sp` at the corner) and the behavioural phase domain (`tb/beh_phase.sv`, its
  stage delay measured by `benches/tdc.sp`) around the real logic, from the preset with a 0.25 UI phase
  error in gear 0 until ten cycles are settled;
- a transistor run of 18 reference cycles started from the settled words, with a 0.25 UI offset. It starts
  from the operating point of the whole deck, with only the code nodes, one ring node and the ring's output
  held while ngspice finds it. It shows the count (every phase advance equal to FCW within a tenth of a
  cycle), the sign of the correction (the fine word's kick and the fall of the phase error), and gives spur,
  power and CKV's frequency error from 10 to 20 ns against the last ten cycles;
- beside it on a second thread, its twin with the medium bank's word raised by one code at the realignment
  cycle, behind the controller's back. The fine word's answer (the twin's fine word less the first run's)
  over the next twelve cycles is compared with the same pair on the behavioural oscillator, and
  `loop.agree_pct` is the largest difference as a percentage of the model's peak answer.

`loop.locked` is 1 only when the settling run locks, the transistor run realigns with ten or more cycles
after it, counts right, corrects with the right sign and starts within 1 % of its settled frequency.
`doc/lock_transient.png` shows both runs at tt from the `signoff sim` loop run of this commit (`model/plot_lock.py`
on its run folder).

In the `signoff sim signoff/catch_step.toml loop` runs of this commit the transistor run locked at all three
corners. At tt it realigned with a phase error of 0.25 UI, kicked the fine word up by 37 codes and brought
the error to −0.05 UI by its last cycle. At ss the kick was 28 codes and the error went from 0.19 to
−0.14 UI, and at ff 38 codes from 0.28 to 0.02 UI. Over the last ten cycles CKV ran within 0.1 % of 900 MHz,
the reference spur was −47.5, −43.6 and −43.9 dBc and the supplies drew 1.74, 1.68 and 1.85 mW at tt, ss
and ff. The settling runs lock at all three corners within 120 ns of the realignment.

The agreement misses its 20 % at every corner (37.2, 39.5 and 36.4 %). The settled medium word is 31, so the
one-code step is the medium bank's major carry, and on transistors the fine word answers it with 33 to 34
codes against the model's 43 to 44, with a switching kick that the model lacks. The model takes the mean
medium step, so the carry's own step must enter the fit, or the step must be taken from another word
(`doc/failure_loop_corners.rst`).

The start took three changes. Under `uic` every node that the .ic lines could not name started at 0 V, and
the ring ran near 2.8 GHz and drifted for hundreds of nanoseconds. Without `uic`, a run with the logic's
output delay at 1 ps locked but logged a time-reversal message from the cosimulation, and with the delay at
50 ps the bridges held every output low for the first 60 ps, which left CKV 0.45 % slow and drifting. The
delay is now 21 ps, just above the deck's 20 ps step, the logic sees an event at the operating point, and
each word's route to its bank carries an estimated 50 fF, which holds the start words through that gap.
The transistor run's offset was raised from 0.1 to 0.25 UI, the same as the settling run's, because a ring
running 0.2 % fast at the settled words shifts the realigned error by about 0.06 UI before the first
correction, which brought a 0.1 UI offset near the sign check's threshold of half the offset.
At ss the operating point did not converge until every node got a 1e12 ohm shunt (`.option rshunt=1e12`,
as in the phase bench), and the ring's output then sat at its low rail, which charged the ckv buffer's
coupling capacitor wrongly and held CKV still for 15 ns; the output is now held at mid-supply while the
operating point is found. ngspice cuts the truncation tolerance to 1 in a deck with XSPICE devices, and
`.option xtrtol=7` restores it, which saved a fifth of the CPU time with CKV within 0.03 %.

CPU time of one run, one thread, on a machine shared with other runs:

| bench | tt | ss | ff |
|---|---|---|---|
| `dco.sp`, one sample | 174 s | 162 s | 282 s |
| `tdc.sp` | 67 s | 75 s | 71 s |
| `phase.sp` | 938 s | 1268 s | 931 s |
| model bench (dco, tdc, hops, noise at tt) | 8.7 min | 8.6 min | 9.2 min |
| loop settling run | about 70 s | about 70 s | about 70 s |
| loop transistor run and its stepped twin, 18 cycles each, side by side | about 25 min each | about 22 min each | about 25 min each |
| logic bench (79 cases) | 3.3 min | | |
| coarse DAC bench, extracted | 2.9 min | | 3.1 min |

## Start-up, calibration and the controller

After `bias_en` and 64 reference cycles of bias settling, `cs_cal` searches the trim at c_lo and the tilt
at c_hi by counting CKV edges over 256 reference cycles, measures the steps at c_lo, c_mid and c_hi for the
normaliser (the upper two divided by the tilt factor), takes P_ref and the duty register from high and low
times, and sets CFW at c_mid. It raises `cal_fail` when a trim ends on a rail more than 2 % off, or when the
presets for FCW 9.0 and 18.0 leave the coarse codes. `cs_seq` then presets the words from FCW and CFW and
starts acquisition. `cs_aluc` walks COARSE and MEDIUM on the frequency error with threshold-and-hold counts
and FINE with three gears, rescaling the integrator at each gear shift. A loss of lock returns to COARSE with
a fresh preset, four fall backs raise `lock_fail`, and an FCW outside 9.0 to 18.0 or a word at its rail while
the error pushes outward raises `range_fail`. Every FCW write is a hop through the same sequence from a new
preset. The registers and the sequences are in `doc/registers.md`.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block, and `catch_step_analog` joining them |
| `benches/` | ngspice decks: dco, tdc, phase, outbuf, the loop decks and their behavioural models |
| `rtl/` | the loop logic, one module a file |
| `tb/` | logic testbenches and the cosimulation wrapper |
| `model/` | the command bench `corner.py`, measurement code, the gear model |
| `tests/` | pytest suites and their cases |
| `doc/` | design review, design failures, registers, phase domain, layout, flow, plots |
| `layout/` | klayout.db scripts of the drawn ring and coarse DAC |
| `models/` | real-number models of the DCO, TDC and VPA with their fits per corner |
| `flow/` | the logic through the stock OpenROAD flow (`make flow`) |
| `crossings/` | the crossing corners and their runner (`make crossings`) |
| `signoff/` | the configuration, the locked limits and the pending list |
