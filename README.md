# catch-step

catch-step is a 450 to 900 MHz divider-less all-digital fractional-N PLL that clocks one tile of an
accelerator and hops between voltage-frequency points in microseconds. It runs from a 50 MHz reference on
IHP SG13G2 at 1.2 V ±5 % from −40 to 125 °C. The coarse step of its ring DCO is trimmed equal to the
reference, so the integer part of the frequency command word (FCW, 9.0 to 18.0) presets the coarse word
directly, and a lock controller then walks Coarse, Medium and Fine with filter gears.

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

Each figure names its corner (tt 1.20 V 25 °C, ss 1.14 V 125 °C, ff 1.26 V −40 °C), the bench that made it
and its source. "Extracted core" means the drawn ring and coarse DAC from their extracted layouts
(capacitance only) with every other block as its schematic, "schematic" the transistor netlists in `spice/`
with estimated wire loads, and "model" the loop model or the logic around the fitted real-number models.
Every row comes from the CI run described below (the jitter rows from the model bench's noise estimate run on
the same netlists) unless it says otherwise.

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
| fine-gear bandwidth, 450 / 900 MHz (MHz) | 1.06 / 1.05 | 1.02 / 1.00 | 1.10 / 1.12 | 0.75 to 1.25 | model, fitted to the extracted core |
| fine-gear peaking, 450 / 900 MHz (dB) | 0.72 / 0.72 | 0.74 / 0.74 | 0.70 / 0.69 | ≤ 2 | model, fitted to the extracted core |
| hop 450 to 900 MHz, within 300 kHz (µs) | 0.72 | 1.16 | 0.72 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| hop 900 to 450 MHz, within 300 kHz (µs) | 0.68 | 1.06 | 0.70 | ≤ 3 (1.5 stretch) | model, logic around the fitted DCO |
| integrated jitter at 900 MHz, 10 kHz to 25 MHz, estimate (ps) | 9.8 | 10.6 | 9.9 | ≤ 15 at tt | model, noise budget from ring ISF and .noise on the extracted core |
| free ring's L(1 MHz) at 900 MHz, estimate (dBc/Hz) | −94.3 | −93.7 | −94.0 | reported | model, as the line above |
| settling run: lock from 0.25 UI in gear 0 | locked, 240 ns | locked, 220 ns | locked, 340 ns | ten cycles under 0.1 UI, within 300 kHz | loop, settling run: behavioural DCO around the real logic |
| transistor run: count, sign, start (`loop.locked`) | 1 | 1 | 1 | 1 | loop, transistor run, extracted core |
| reference spur at 900 MHz, last ten cycles (dBc) | −51.0 | −52.0 | −51.6 | ≤ −35 | loop, transistor run, extracted core |
| largest spur up to 25 MHz at 900 MHz, last ten cycles (dBc, offset) | −37.0 at 7.5 MHz | −38.0 at 7.5 MHz | −36.7 at 7.5 MHz | reported | loop, transistor run, extracted core |
| deterministic jitter of the noiseless transistor run, last ten cycles (ps rms) | 4.0 | 3.3 | 4.1 | reported | loop, transistor run, extracted core |
| power at 900 MHz, both supplies (mW) | 3.06 | 2.97 | 3.12 | ≤ 20 (12 stretch) | loop, transistor run, extracted core |
| CKV 10 to 20 ns against the last ten cycles (%) | −0.22 | −0.73 | −0.15 | within ±1 | loop, transistor run, extracted core |
| fine word's answer to a one-code medium step, transistors against model (%) | 2.7 | 16.7 | 6.3 | ≤ 20 | loop, stepped transistor run against the fitted models |
| logic testbench failures, 93 cases | 0 | | | 0 | logic, model |
| logic outputs unknown after reset | 0 | | | 0 | logic (Icarus) |
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0.728 |  |  | ≥ 0 | flow, routed logic |
| worst hold slack (ns) | 0.078 |  |  | ≥ 0 | flow, routed logic |
| routing and antenna violations | 0 | | | 0 | flow, routed logic |
| logic power at 50 MHz, estimate (mW) | 11.02 |  |  | reported | flow, gate-level activity of a lock and two hops |
| output duty at the stub end, 450 / 900 MHz (%) | 49.9 / 49.8 | | | 45 to 55 (plan) | outbuf, schematic, an earlier `signoff sim` run |
| drawn area, ring / coarse DAC (µm²) | 1753 / 7293 | | | reported | layout |

`doc/tuning_curves.png` shows the coarse tuning curves of the nominal dco runs of the CI run of commit 0640ba6
(`model/plot_tuning.py`).
The transistor loop run (every analog block as transistors, the real logic) is judged by `loop.locked`,
`loop.spur_dbc`, `loop.power_mw` and `loop.start_error_pct`, and the section Closed-loop runs describes it.
The dco, model and loop benches simulate the drawn ring and coarse DAC from their extraction, with Magic's
parallel fingers merged by `layout/reduce_netlist.py` (`make extracted`), and `doc/layout.rst` compares them
with the schematics. The jitter estimate meets its row at tt with the quiet control chain: the ring is
starved from its nmos side by bank cells that sink from it directly, with no control mirror, on one quiet
unit line fed by trim legs behind a filtered gate line (`doc/failure_jitter.rst`, `doc/phase_noise.png`).
The logic goes through the stock OpenROAD flow to a routed layout with no routing
or antenna violation (`make flow`, the bench `flow`, see `doc/flow.rst`). Its setup slack is the worse of the
slow and fast corners on the flow's extracted parasitics, and its power comes from a gate-level simulation
over a lock and two hops.

`make crossings` runs each block's shortest bench once at four crossings outside the sign-off run: slow and
cold, fast and hot at 1.14 V, and ss and ff transistors with the other extreme of the passives. The results,
failures too, are in `doc/crossings.rst`, from a run on the schematics before the dco, model and loop benches
moved to the extracted core. With the quiet chain the dco bench was run again at both temperature crossings:
at slow and cold the trim ends at 48 of 63 with every step 49.6 to 51.3 MHz, and at fast and hot the trim
ends on its lower rail with the lowest steps at up to 56.6 MHz, which stays on the pending list.

The whole `.ci/run` on a clean clone of commit 0640ba6, with an empty HOME, took 76 minutes of wall time on
8 cores, with the transistor loop runs on the extracted core setting the time. It is the CI run that the
table's rows name. `dco_core` and `catch_step` both ended SIGNOFF PASS: every row of the specification and
the two carry rows of the project met at every corner, the goal `total_power_mw` at 14.08 mW against 20, and
the three faults of `signoff/catch_step.toml` (fine cells at half length, medium cells at half width, the
logic's duty numerator) and the layout fault of `signoff/dco_core.toml` caught. signoff's own table labels
the catch_step figures "schematic" because the configuration is of kind models, and each run's
`cells.spice` shows the project's reduced extraction of the two drawn cells.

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
pytest, and klayout when `$PYTHON_EXE` has none) and runs `make test`, which builds the layouts and the
reduced extractions of the drawn cells (`make extracted`) and runs `signoff run` on `signoff/catch_step.toml`
and `signoff/dco_core.toml` side by side. The flow bench needs the stock OpenROAD flow in `$FLOW_HOME`.

`make sim` took 24 minutes of wall time on a fresh clone of commit 6872ddc with an empty HOME (exit 0), most
of it the two transistor runs side by side. signoff sim prints a command bench's figures only when the bench ends, so
`model/sim_progress.py` runs it and prints on stderr when each run of the loop bench starts and ends, and the
reference cycle that each loop run has logged in its `trace.txt`, on every tenth new cycle or after a minute
without a line, with an estimate of the time left. It exits with signoff's status, or with 1 when signoff
exits 0 but no run logged a reference cycle or a trace line could not be read.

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
  steps and carry kicks measured by `benches/dco.sp` at the corner) and the behavioural phase domain
  (`tb/beh_phase.sv`, its stage delay measured by `benches/tdc.sp`) around the real logic, from the preset
  with a 0.25 UI phase error in gear 0, for 60 reference cycles, in which ten settled cycles must follow
  the realignment;
- a transistor run of 18 reference cycles started from the settled words, with a 0.25 UI offset. It starts
  from the operating point of the whole deck, with only the code nodes, one ring node and the ring's output
  held while ngspice finds it. It shows the count (every phase advance equal to FCW within a tenth of a
  cycle), the sign of the correction (the fine word's kick and the fall of the phase error), and gives spur,
  power and CKV's frequency error from 10 to 20 ns against the last ten cycles;
- beside it on a second thread, its twin with the medium bank's word raised by one code at the realignment
  cycle, behind the controller's back. The fine word's answer (the twin's fine word less the first run's)
  over the next twelve cycles is compared with the same pair on the behavioural oscillator, and
  `loop.agree_pct` is the largest difference as a percentage of the model's peak answer. Both transistor
  runs and both model runs set the FINE hold bit of CTRL (`doc/registers.md`) from the cycle before the
  step, so the controller can't move the medium word itself inside the twelve cycles. The loop figures
  below and in the Results table come from runs made before the bit was added.

`loop.locked` is 1 only when the settling run locks, the transistor run realigns with ten or more cycles
after it, counts right, corrects with the right sign and starts within 1 % of its settled frequency.
`doc/lock_transient.png` shows both runs at tt from the loop bench of the CI run of commit 0640ba6
(`model/plot_lock.py` on its run folder).

Over the same last ten cycles as `loop.spur_dbc`, the loop bench reports two figures that no row judges.
`loop.spur_any_dbc` is the largest phase-modulation sideband at any offset from 1.5 cycles of the window
(7.5 MHz) up to 25 MHz, at `loop.spur_any_offset_mhz`. At each offset of a 100 kHz grid that also holds every
50/k MHz, a quadratic trend in the edge index, the reference spur's first three harmonics and one sinusoid are
fitted together to the CKV edge times, and the offset that leaves the least residual is taken. In a 200 ns
window two tones in the band closer than about 5 MHz can't be told apart, and a second tone further off can
move the offset by a few grid steps.
`loop.deterministic_jitter_ps` is the edges' rms deviation from the same quadratic trend. The transient has no
noise source, so this is deterministic jitter alone and never a measure of random jitter.

In the CI run the spur search peaked at −37.0, −38.0 and −36.7 dBc at tt, ss and ff, each at 7.5 MHz, the
bottom of the search, and the edges deviated from the trend by 4.0, 3.3 and 4.1 ps rms. Both figures come
mostly from the loop's own correction, which is still under way in the last ten cycles (at tt in an earlier
`make sim` run the fine word fell from 82 to 53 while the logged phase error went from 0.14 to −0.14 UI, a
slow swing of about ±10 ps across the window, not a tone).

In the CI run the settling runs locked at all three corners, 240, 220 and 340 ns after the realignment at
tt, ss and ff, and the transistor run counted right and corrected with the right sign at every corner. At tt
it realigned with a phase error of 0.21 UI, kicked the fine word by 26 codes and brought the error to
−0.16 UI by its last cycle; at ss 32 codes from 0.25 to −0.14 UI, and at ff 28 codes from 0.23 to −0.09 UI.
The reference spur was −51.0, −52.0 and −51.6 dBc, and the supplies drew 3.06 mW at tt. The stepped twin's
fine word followed the model's within 2.7, 16.7 and 6.3 %. With the first chain the spur was −32.3 dBc at ff
and the agreement 35.0 %, because an update across the fine bank's major carry cost the
ring up to 0.11 UI. The bank cells now dump into a node held near ictl's level, and every carry costs at
most 0.005 UI (`doc/failure_bank_carry.rst`); the four agreement runs hold the controller in FINE through
the step's window with a test bit of CTRL (`doc/failure_loop_corners.rst` keeps every attempt).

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

CPU time of one run, one thread, on a machine shared with other runs, measured on the first control chain
and not measured again on the quiet chain, whose whole CI run took 76 minutes:

| bench | tt | ss | ff |
|---|---|---|---|
| `dco.sp`, one sample | 174 s | 162 s | 282 s |
| `dco.sp` on the extracted ring and coarse DAC, one sample | 393 s | 373 s | 354 s |
| `tdc.sp` | 67 s | 75 s | 71 s |
| `phase.sp` | 938 s | 1268 s | 931 s |
| model bench (dco, tdc, hops, noise at tt) | 8.7 min | 8.6 min | 9.2 min |
| loop settling run, 60 cycles | | about 2 min | |
| loop transistor run and its stepped twin, 18 cycles each, side by side, schematic | about 25 min each | about 22 min each | about 25 min each |
| the same on the extracted core | about 35 min each | | |
| logic bench (79 cases) | 3.3 min | | |
| coarse DAC bench, extracted | 2.9 min | | 3.1 min |

In the CI run of commit 7e1ce21, with every core busy, the phase bench took 19, 25 and 17 minutes of wall time at tt, ss and
ff against its 30, and the loop bench on the extracted core 42, 41 and 47 minutes against its 100.

## Start-up, calibration and the controller

After `bias_en` and 1024 reference cycles of bias settling, `cs_cal` searches the trim at c_lo and the tilt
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
