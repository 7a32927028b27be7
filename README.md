# catch-step

catch-step is a 450 to 900 MHz divider-less all-digital fractional-N PLL that clocks one tile of an accelerator
and hops between voltage-frequency points in microseconds. It runs from a 50 MHz reference on IHP SG13G2 at
1.2 V ±5 % from −40 to 125 °C. The coarse step of its ring DCO is trimmed equal to the reference, so the
integer part of the frequency command word (FCW, 9.0 to 18.0) presets the coarse word directly, and a lock
controller then walks Coarse, Medium and Fine with filter gears.

The loop follows "3.2-to-4.6 GHz fast-settling all-digital fractional-N PLL with feed-forward tuning-word
presetting" (sections 2.1 to 2.3). A current-starved three-stage ring replaces the LC tank, because a tile has
no room for an inductor and a ring covers the 2:1 range with one bank. The coarse cells are unit currents sized
for a constant 50 MHz step, since the ring's frequency follows its current, and one trim of the unit current
with a tilt of the upper cells holds the step at every corner. The logic is on the die, not on an FPGA.

```
            reg bus ─► catch_step_ctrl (SystemVerilog, clocked by FREF)
                        RPA, PD, TDC decode, controller, filter, normaliser, registers
                 vpa_q[7:0] ▲   ▲ tdc_q[79:0], sel     │ bypass, trim, tilt, coarse[15:0], medium[5:0], fine[6:0]
FREF ─┬─► retimer ─CKR─► VPA sample                     ▼
      ├─► TDC flop bank ◄─ TDC chain ◄─ gate ◄─┐   bias, filter, trim legs ─► unit line ─► coarse, medium, fine cells
      └─► delay line ─► FREF_D                 │                                         sinking from the starving node │
              VPA counter ◄─────────────────── CKV ◄──────────────── ring DCO ◄──────────────────────────────────┘
              output buffer ◄─────────────────┘─► CKOUT ─► tile clock-tree stub
```

## Results

Corners are tt 1.20 V 25 °C, ss 1.14 V 125 °C and ff 1.26 V −40 °C, and every row but the area comes from the
clean-clone CI run of commit 24d701c, which gave the same figures as the run of 573056e but for the coarse DAC's
settling at ss (6 ns where the bench's old averages read 4 ns, `doc/crossings.rst`). "Extracted core" means the drawn ring and coarse DAC from their extracted layouts
(capacitance only) with every other block as its schematic, "schematic" the netlists in `spice/` with estimated
wire loads, and "model" the loop model or the logic around the fitted real-number models.

| figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|
| frequency at code 0 / code 16, medium and fine at mid-scale (MHz) | 329.6 / 1127.3 | 335.6 / 1132.6 | 316.0 / 1108.8 | ≤ 450 / ≥ 900 | dco, extracted core |
| coarse step within 450 to 900 MHz, nominal; with mismatch, 8 seeds (MHz) | 49.5–49.9; 48.3–51.3 | 49.2–50.0; 48.4–50.8 | 49.1–49.7; 48.1–52.2 | 44 to 56 | dco, extracted core, fixed seeds |
| medium span (coarse steps) / fine span (medium steps) | 3.17 / 4.39 | 3.06 / 4.32 | 2.98 / 4.99 | ≥ 2 / ≥ 2 | dco, extracted core |
| phase cost of a fine / medium carry, worst at 450 and 900 MHz (UI) | 0.0016 / 0.0026 | 0.0020 / 0.0040 | 0.0020 / 0.0012 | ≤ 0.005 (project row) | dco, extracted core |
| unstarved ring, CKV loaded (MHz) | 6850 | 4753 | 9581 | ≥ 2700 | ring, extracted |
| coarse DAC settling, nine codes up and down (ns) | 4 | 6 | 4 | ≤ 80 | coarse_dac, extracted |
| TDC span (ps), word bubbles | 1891, 0 | 2663, 0 | 1428, 0 | ≥ 1111, 0 | tdc, schematic |
| count slips over a FREF phase sweep, 20 points | 0 | 0 | 0 | 0 | phase, schematic |
| fine-gear bandwidth, 450 / 900 MHz (MHz) | 1.05 / 1.04 | 0.99 / 0.99 | 1.12 / 1.13 | 0.75 to 1.25 | model, fitted to the extracted core |
| fine-gear peaking, 450 / 900 MHz (dB) | 1.22 / 1.22 | 1.25 / 1.26 | 1.17 / 1.17 | ≤ 2 | model, fitted to the extracted core |
| hop 450 to 900 / 900 to 450 MHz, within 300 kHz (µs) | 0.64 / 0.68 | 0.86 / 1.06 | 0.46 / 0.70 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| integrated jitter at 900 MHz, 10 kHz to 25 MHz (ps) / free ring's L(1 MHz) (dBc/Hz), estimates | 11.0 / −94.2 | 11.0 / −94.3 | 10.9 / −94.0 | ≤ 15 at tt / reported | model, ring ISF and .noise on the extracted core |
| settling run: lock from 0.25 UI in gear 0 (ns) | locked, 240 | locked, 220 | locked, 400 | ten cycles under 0.1 UI, within 300 kHz | loop, behavioural DCO around the real logic |
| transistor runs started in lock: count, lock, step correction, start (`loop.locked`) | 1 | 1 | 1 | 1 | loop, transistor runs, extracted core |
| fine word over the locked window (codes) | 78 (span 0) | 66 to 69 (span 3) | 56 (span 0) | within ±2 | loop, transistor run, extracted core |
| reference spur at 900 MHz, locked window (dBc) | −70.9 | −59.3 | −77.6 | ≤ −35 | loop, transistor run, extracted core |
| largest spur up to 25 MHz, locked window (dBc at MHz) | −92.7 at 7.5 | −38.7 at 7.5 | −83.7 at 14.8 | reported | loop, transistor run, extracted core |
| deterministic jitter of the noiseless run, locked window (ps rms) | 0.15 | 2.90 | 0.09 | reported | loop, transistor run, extracted core |
| power at 900 MHz, both supplies (mW) | 3.08 | 3.01 | 3.15 | ≤ 20 (12 stretch) | loop, transistor run, extracted core |
| CKV 10 to 20 ns against the locked window (%) | 0.07 | 0.30 | 0.06 | within ±1 | loop, transistor run, extracted core |
| fine word's answer to a one-code medium step, transistors against model (%) | 6.1 | 10.0 | 6.9 | ≤ 20 | loop, stepped twins |
| calibration's wait after a trim step: residue at 320 cycles, worst step (count at c_hi) | 0.035 | 0.063 | 0.036 | ≤ 0.5 (project row) | bias, schematic |
| unit current's shift when the bias filter's bypass opens, trim 63 (%) / time constant (µs) | −0.30 / 40.8 | −0.18 / 50.4 | −0.41 / 32.8 | within ±0.5 / ≥ 30 (project rows) | bias, schematic |
| largest phase error acquiring 900 MHz under a −0.5 %, 30 µs drift (UI); cycles out of FINE | 0.043; 0 | 0.061; 0 | 0.049; 0 | ≤ 0.1; 0 (project rows) | model, logic around the fitted DCO |
| calibration / start-up bit to acquisition (µs) | 272.7 / 294.8 | | | reported | logic, model (length is fixed) |
| logic testbench failures, 126 cases / outputs unknown after reset | 0 / 0 | | | 0 / 0 | logic, model and Icarus |
| worst setup / hold slack, slow and fast corners, 5 % derate (ns); routing and antenna violations | 0.405 / 0.044; 0 | | | ≥ 0; 0 | flow, routed logic |
| logic power at 50 MHz, estimate (mW) | 2.54 | | | reported | flow, gate-level activity of a lock and two hops |
| output duty at the stub end, 450 / 900 MHz (%) | 49.9 / 49.8 | 49.8 / 49.6 | 50.0 / 50.0 | 45 to 55 (project row) | outbuf, schematic |
| slower 20 % to 80 % stub-end edge at 900 MHz (ps) | 84.3 | 102.4 | 72.3 | ≤ 111 (project row) | outbuf, schematic |
| area: analog blocks / logic cells / IP, estimate (µm²) | 184,400 / 186,226 / 370,700 | | | reported | `model/area.py` of commit 4e9a2e7: drawn blocks from layout, the rest from devices |

The loop bench locks a behavioural DCO around the real logic, reads the settled words on transistors, and runs
15 reference cycles on transistors started in lock at zero offset, with a twin stepped by one medium code for
the agreement (`doc/failure_loop_corners.rst`). Spurs and deterministic jitter come from the last ten cycles
of a noiseless transient and hold no random jitter. At ss one TDC step of the phase error moved the fine word
by three codes, which the spur search reads at 7.5 MHz. The area, jitter budget, routed logic and failures are
in `doc/datasheet.rst`, `doc/failure_jitter.rst`, `doc/flow.rst` and `doc/design_failures.rst`.

## Set-up

```
make sim     # the closed loop at the typical corner, with its figures
make test    # unit tests, logic benches, layouts and extractions, then both signoff runs side by side
```

Both need ngspice with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, KLayout with its Python module,
the kit under `$PDK_ROOT`, the `signoff` command, and for the flow bench the stock OpenROAD flow in `$FLOW_HOME`.

## Operation

The start-up bit of CTRL raises `bias_en`, waits 1024 reference cycles and calibrates (`cs_cal`) trim, tilt,
steps, CFW and the medium-to-fine ratio from counts of CKV, and P_REF and DUTY from the TDC. The sequencer
(`cs_seq`) presets the words from FCW and CFW, the controller (`cs_aluc`) walks COARSE, MEDIUM and FINE with
three gears, and every FCW write is a hop from a new preset (`doc/datasheet.rst`, `doc/registers.md`).
Start-up is repeated (CTRL bit 5 cleared and set again) after the junction temperature has moved, because
calibration holds only at the temperature at which it ran.

## Sign-off and open items

The sign-off command `signoff` is a tool this project needs. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off, and `SIGNOFF OPEN` means that every failing row is on the pending list. `.ci/run` installs
numpy, pytest and klayout's module where missing, checks for the tools and runs `make test`. Its last run, on
a clean clone of commit 55fa104 with an empty HOME, took 55.6 minutes and 306 CPU-minutes on 8 cores: both
configurations SIGNOFF PASS (35 of 35 catch_step rows, every fault caught, `total_power_mw` 5.6 mW against
20), pytest 564 passed, and the worst figures of both sign-off reports match the results table.

`signoff/pending` is the one list of what is still open, with each reason, and CI prints it:
- `crossings-phase-placement`, phase slips undecided at tap 4's falling crossing when slow and cold;
- `lean-logic-instances` and `lean-logic-registers`, 16,854 instances and 1,019 registers against 10,000 and 700.

## Layout of the project

`spice/` holds one subcircuit a block and `catch_step_analog` joining them, `benches/` the ngspice decks, `rtl/`
the logic, `tb/` its testbenches and the cosimulation wrapper, `model/` the command benches, measurements and
gear model, `models/` the fitted real-number models, `layout/` the drawn cells, `flow/` the stock OpenROAD flow,
`crossings/` the crossing corners, `tests/` the pytest suites, `doc/` the datasheet, notes and plots, and
`signoff/` the configurations, limits and pending list.
