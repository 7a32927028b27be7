# Phase domain

The phase domain turns the CKV edges around each reference edge into three buses for the logic: the TDC word `tdc_q`, the VPA count `vpa_q` and the edge kind `vpa_sel`. The logic captures all three on the falling FREF edge and forms φ_V = R_V − ε. Three cells make the buses: `tdc` (delay line, chain gate, inverter chain and flop bank), `retimer` and `vpa`.

## Ports

| cell | ports |
|---|---|
| tdc | vddd vss ckv fref fref_d q0 … q79 sel |
| retimer | vddd vss fref_d ckv sel ckr |
| vpa | vddd vss ckv ckr fref_d rst_n q0 … q7 |

NT is 80. `fref_d` and `sel` are outputs of `tdc` and inputs of `retimer` and `vpa`. The logic reads `vpa_sel` from the `sel` net, which is the same level as `tdc_q[4]`.

## TDC

FREF runs through a delay line of six inverters loaded by MIM capacitors, about 2 ns at tt. The line's output starts the sampling pulse `p`/`pb` (its width is set by three more loaded inverters), and `fref_d` leaves the cell with the pulse's closing edge. The chain sees CKV through a NAND gate that opens on FREF and closes a few gates after the pulse. With a 20 ns reference the chain toggles for about 2.5 ns at tt.

The chain has 80 inverters of 0.15 µm fingers. Narrow fingers are used because they give the shortest stage in this kit. Each node drives a pulsed latch (a clocked inverter with its input devices next to the written node, and a long keeper). The latch closes on the falling edge of `p`, which is the sampling instant t_s, and holds until the next pulse. Even nodes carry inverted CKV, so their latches have an output inverter and every `q` is true CKV polarity.

Adjacent taps see opposite edge directions, so any difference between the latch's rising and falling apertures shows up as a bubble when it exceeds a stage. The `p` driver is fed through a pass gate and the `pb` driver through an inverter of matched delay, and a weak cross-coupled pair pulls the two crossings together. This keeps the rising and falling apertures within a stage at every corner.

The chain must be full of CKV history when the pulse closes, which requires the delay from FREF to t_s to exceed the chain span. The delay line and the chain are both built from inverters, so the ratio holds over corners.

## Retimer

Tap 4 picks the edge kind (`sel`, CKV level four stages before t_s). Two single-phase flops sample `fref_d`, held back three gates so that `sel` has settled: one on the CKV rising edge, one on the falling edge. An AOI mux passes the chosen flop to `ckr`. `sel` only changes while both flops still hold low, so the mux cannot glitch.

The retimer looks back L = jτ plus its own delay from t_s, roughly a quarter of the shortest CKV period. The chosen edge kind then lies at least L before and T/2 − L after the retimer's data edge. The unchosen flop may go metastable, but its output is not selected.

## VPA

An 8-bit synchronous counter of single-phase flops counts CKV rising edges. Carries ripple through NAND/inverter pairs and each bit's next state is an XNOR by pass gates. `rst_n` holds every flop at zero. The sample register is a bank of latches that opens when `fref_d` arrives and closes a few gates after `ckr` rises. The count is therefore taken shortly after CKR and held until the next `fref_d`, which keeps it steady through the logic's capture on the falling FREF edge.

The sampling instant must fall between the counter settling after one rising edge and its change after the next. With the falling kind this bounds the CKR-to-close delay by the CKV low time, which is tightest at 1.3 GHz and the slow corner.

## Decode

`model/phase_decode.py` is the reference for the RTL. With v = tdc_q[0], k1 the first index with a different level and k2 the next change after k1:

| case | ΔR (stages since the last rising edge) |
|---|---|
| v = 1 | k1 |
| v = 0, k2 in the word | k2 |
| v = 0, no k2 | k1 + H |

ε = 1 − ΔR/P and R_V = vpa_q + 1 when `vpa_sel` = 0 and v = 1, else vpa_q. With the falling kind and CKV high at tap 0, no rising edge lies between the sample and CKR, so the count lacks the edge that ε is measured to. The +1 makes the count change exactly where ε wraps, at the rising edge seen by tap 0.

H is the CKV high time in stages and is passed separately from P. A word that holds only a falling edge is decoded with H, so a 45 % duty with H = P/2 gives a 0.05 UI error (a case in `tests/test_phase_decode.py`).

## Testbenches

`benches/tdc.sp` runs one reference period at 900 MHz on the whole `tdc` and prints the span from the first two edges that cross the chain, the mean stage and the supply power over the period. It writes the sampled word, and `model/tdc_bench.py` fails the bench on a bubble (the fewest taps that must flip so that every inner run lasts a quarter of a CKV period or more), on a word with too few CKV edges for the span, on an inner run longer than three quarters of a period, and on a level in the middle third of the swing.

`benches/phase.sp` drives the delay line, gate, pulse and the first six taps of the TDC, with the retimer and the VPA, and loads `p`/`pb` with the clock pins of the other 74 latches as capacitors. A short calibration run measures, for each edge direction, the delays that place the sweep points, and five single pulses at 900 MHz then find by halving where the tap 0 latch actually samples CKV's rising edge, so the points around that edge sit 4 and 16 ps either side of it (`shift0` in the parameter file). Each frequency then runs 10 chained FREF pulses, each just before or just after one of the four crossings that decide the result: CKV's rising and falling edges at tap 0, and the two tap 4 crossings where the retimer changes edge kind. `model/phase_bench.py` reads the waveforms, takes the deeper taps from the tap 0 record, decodes each point and compares φ_V with the CKV phase from edge times. A point more than 0.1 UI off, a tap word that matches no decode, a missing CKR or a missing sample is a slip, and a crossing without a point on each side fails the bench (`missed_crossings`).

## Results

Figures from `signoff sim signoff/catch_step.toml tdc` and `... phase` on the schematic (with the wire-load estimates), one run per corner. Device counts are transistors: `tdc` 940 (with 10 MIM capacitors), `retimer` 40, `vpa` 258.

| figure | tt_25C_1v20 | ss_125C_1v14 | ff_m40C_1v26 |
|---|---|---|---|
| tdc.span_ps | 1891 | 2663 | 1428 |
| tdc.stage_ps | 23.9 | 33.7 | 18.1 |
| tdc bubbles | 0 | 0 | 0 |
| phase.slips (20 points) | 0 | 0 | 0 |
| phase.worst_error_ui | 0.0156 | 0.0265 | 0.0086 |
| phase.retimer_margin_ps | 107.3 | 157.4 | 91.0 |
| phase.vpa_margin_ps | 123.9 | 164.5 | 87.9 |
| phase.missed_crossings | 0 | 0 | 0 |
| CPU of phase.sp | 848 s | 1167 s | 876 s |

The tt and ss phase runs placed the falling-edge points at ±8 ps, and ff at ±20 ps, where the ±8 ps points had both landed after the edge. The tdc span and stage of the deck with the bubble check match those of the earlier deck at every corner. The smallest retimer margin falls at a switch point, where the chosen edge lies L before the retimer's data edge.
