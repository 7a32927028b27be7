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

Each figure names its corner (tt 1.20 V 25 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), the bench that made it and
its source. "Extracted core" means the drawn ring and coarse DAC from their extracted layouts (capacitance
only) with every other block as its schematic, "schematic" the transistor netlists in `spice/` with estimated
wire loads, and "model" the loop model or the logic around the fitted real-number models. Every row comes from
the clean-clone CI run of commit ad10ed0 (the jitter rows from the model bench's noise estimate on the same
netlists) unless it says otherwise.

| figure | tt | ss | ff | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency, code 0, medium and fine at mid-scale (MHz) | 329.4 | 335.5 | 315.7 | ≤ 450 | dco, extracted core |
| highest frequency, code 16 (MHz) | 1124.4 | 1130.4 | 1114.0 | ≥ 900 | dco, extracted core |
| coarse step within 450 to 900 MHz, nominal (MHz) | 49.2–49.9 | 49.1–50.0 | 49.1–50.4 | 44 to 56 | dco, extracted core |
| coarse step with mismatch, 8 seeds (MHz) | 47.3–51.3 | 48.3–51.4 | 48.1–52.1 | 44 to 56 | dco, extracted core, fixed seeds |
| medium span (coarse steps) | 3.18 | 3.02 | 2.92 | ≥ 2 | dco, extracted core |
| fine span (medium steps) | 4.35 | 4.32 | 4.97 | ≥ 2 | dco, extracted core |
| phase cost of a fine / medium carry, worst of both directions at 450 and 900 MHz (UI) | 0.0018 / 0.0044 | 0.0020 / 0.0037 | 0.0020 / 0.0026 | ≤ 0.005 (project row) | dco, extracted core |
| unstarved ring, CKV loaded (MHz) | 6850 | 4753 | 9581 | ≥ 2700 | ring, extracted |
| coarse DAC settling, nine codes up and down (ns) | 4 | 52 | 4 | ≤ 80 | coarse_dac, extracted |
| TDC span (ps) | 1891 | 2663 | 1428 | ≥ 1111 | tdc, schematic |
| TDC word bubbles | 0 | 0 | 0 | 0 | tdc, schematic |
| count slips over a FREF phase sweep, 20 points | 0 | 0 | 0 | 0 | phase, schematic |
| fine-gear bandwidth, 450 / 900 MHz (MHz) | 1.04 / 1.04 | 1.00 / 0.99 | 1.08 / 1.11 | 0.75 to 1.25 | model, fitted to the extracted core |
| fine-gear peaking, 450 / 900 MHz (dB) | 1.22 / 1.22 | 1.25 / 1.26 | 1.19 / 1.18 | ≤ 2 | model, fitted to the extracted core |
| hop 450 to 900 MHz, within 300 kHz (µs) | 0.80 | 0.54 | 0.70 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| hop 900 to 450 MHz, within 300 kHz (µs) | 0.66 | 0.70 | 0.76 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| integrated jitter at 900 MHz, 10 kHz to 25 MHz, estimate (ps) | 10.8 | 11.7 | 10.9 | ≤ 15 at tt | model, noise budget from ring ISF and .noise on the extracted core |
| free ring's L(1 MHz) at 900 MHz, estimate (dBc/Hz) | −94.3 | −93.7 | −94.0 | reported | model, as the line above |
| settling run: lock from 0.25 UI in gear 0 | locked, 260 ns | locked, 240 ns | locked, 460 ns | ten cycles under 0.1 UI, within 300 kHz | loop, settling run: behavioural DCO around the real logic |
| transistor run: count, sign, start (`loop.locked`) | 1 | 1 | 1 | 1 | loop, transistor run, extracted core |
| reference spur at 900 MHz, last ten cycles (dBc) | −50.1 | −51.3 | −50.6 | ≤ −35 | loop, transistor run, extracted core |
| largest spur up to 25 MHz at 900 MHz, last ten cycles (dBc, offset) | −35.7 at 7.5 MHz | −41.3 at 13.3 MHz | −34.0 at 7.5 MHz | reported | loop, transistor run, extracted core |
| deterministic jitter of the noiseless transistor run, last ten cycles (ps rms) | 4.7 | 3.0 | 5.4 | reported | loop, transistor run, extracted core |
| power at 900 MHz, both supplies (mW) | 3.06 | 2.96 | 3.12 | ≤ 20 (12 stretch) | loop, transistor run, extracted core |
| CKV 10 to 20 ns against the last ten cycles (%) | −0.26 | −0.72 | −0.19 | within ±1 | loop, transistor run, extracted core |
| fine word's answer to a one-code medium step, transistors against model (%) | 5.7 | 14.7 | 10.0 | ≤ 20 | loop, stepped transistor run against the fitted models |
| logic testbench failures, 111 cases | 0 | | | 0 | logic, model |
| logic outputs unknown after reset | 0 | | | 0 | logic (Icarus) |
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.451 |  |  | ≥ 0 | flow, routed logic |
| worst hold slack (ns) | 0.158 |  |  | ≥ 0 | flow, routed logic |
| routing and antenna violations | 0 | | | 0 | flow, routed logic |
| logic power at 50 MHz, estimate (mW) | 2.48 |  |  | reported | flow, gate-level activity of a lock and two hops |
| output duty at the stub end, 450 / 900 MHz (%) | 49.9 / 49.8 | | | 45 to 55 (plan) | outbuf, schematic, an earlier `signoff sim` run |
| drawn area, ring / coarse DAC (µm²) | 1753 / 7293 | | | reported | layout |

The extracted core has Magic's parallel fingers merged by `layout/reduce_netlist.py` (`make extracted`), and
`doc/layout.rst` compares it with the schematics. The loop bench locks a behavioural DCO around the real logic,
then runs 18 reference cycles on transistors from the settled words, with a twin stepped by one medium code for
the agreement (`doc/failure_loop_corners.rst`). Its spur search and deterministic jitter come from a noiseless
transient and never measure random jitter. The plots come from the same CI run. The jitter budget is in
`doc/failure_jitter.rst`, the routed logic in `doc/flow.rst`, and the failures in `doc/design_failures.rst`.

## Set-up

```
make sim     # the closed loop at the typical corner, with its figures
make test    # unit tests, logic benches, then signoff run on each configuration
```

Both need ngspice with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, KLayout with its Python module,
the kit under `$PDK_ROOT` and the `signoff` command, and the flow bench the stock OpenROAD flow in
`$FLOW_HOME`. `make test` builds the layouts and their reduced extractions and runs `signoff run` on both
configurations side by side. `make sim` prints each loop run's progress on stderr (`model/sim_progress.py`) and
exits with signoff's status. On a fresh clone of commit 6872ddc it took 24 minutes of wall time and exited 0.

## Operation

Setting the start-up bit of CTRL raises `bias_en`, waits 1024 reference cycles and calibrates (`cs_cal`) the
trim, tilt, steps and CFW from counts of CKV and P_REF and DUTY from the TDC. The sequencer (`cs_seq`) presets
the words from FCW and CFW, and the controller (`cs_aluc`) walks COARSE, MEDIUM and FINE with three gears.
Every FCW write is a hop from a new preset. Details are in `doc/datasheet.rst` and `doc/registers.md`.

## Sign-off and open items

The sign-off command `signoff` is a tool this project needs. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off, and `SIGNOFF OPEN` means that every failing row is on the pending list. `.ci/run` installs
numpy and pytest (and klayout when `$PYTHON_EXE` lacks it), checks for the tools and runs `make test`. The last
CI run, on a clean clone of commit ad10ed0 with an empty HOME, took 84 minutes of wall time and 474 minutes of
CPU on 8 cores (the flow 10.5 of them, the loop bench at ff about 60, the faults 22 after it), and both
configurations ended SIGNOFF PASS with every fault caught and `total_power_mw` at 5.54 mW against 20. signoff's
table labels the catch_step figures "schematic" because that configuration is of kind models.

`signoff/pending` is the one list of what is still open, with each reason, and CI prints it:
- `crossings-trim-range`, the trim on its lower rail when fast and hot (ff_125C_1v14);
- `crossings-phase-placement`, phase slips undecided at tap 4's falling crossing when slow and cold;
- `fit-models-search`, a fitted trim scale extrapolated far from the searched codes;
- `bypass-opening-shift`, the unit current's shift when the bias filter's bypass opens;
- `lean-logic-instances` and `lean-logic-registers`, 15,494 instances and 985 registers against 10,000 and 700.

## Layout of the project

`spice/` holds one subcircuit a block and `catch_step_analog` joining them, `benches/` the ngspice decks and
their behavioural models, `rtl/` the loop logic, `tb/` the logic testbenches and the cosimulation wrapper,
`model/` the command bench `corner.py`, the measurements and the gear model, `models/` the real-number models
with their fits per corner, `layout/` the klayout.db scripts of the drawn cells, `flow/` the stock OpenROAD
flow (`make flow`), `crossings/` the crossing corners (`make crossings`), `tests/` the pytest suites, `doc/`
the datasheet, design review, notes and plots, and `signoff/` the configurations, limits and pending list.
