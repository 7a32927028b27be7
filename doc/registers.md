# Loop logic registers

The loop logic (catch_step_ctrl) runs on the falling edge of FREF, through one inversion at the root of its clock. Before that edge it decodes tdc_q into the first rising and falling transitions, and on the edge it captures the decoded sample with vpa_q and vpa_sel, which have settled by then. In the next cycle it forms phi_V, the exact PHE and FE, and registers them. The one multiplier of the loop then scales the registered PHE (in FINE) or FE (in COARSE and MEDIUM) by the normaliser gain, and the coarse, medium and fine words change on the following falling edge. The DCO therefore runs on a new word from half a reference period after a rising FREF edge, and a sample taken at FREF_D first sees it three samples later (60 % of that interval at a 2 ns FREF_D delay). The register bus is taken on the falling edge of the cycle it is driven in. Read data is combinational from reg_addr.

The fine word is alpha times the codes of the registered PHE, plus the integral and the word's base. The integral adds rho times the same codes on the same edge, and is used from the next cycle, so the loop filter is alpha + rho z^-1 / (1 - z^-1) in fine codes with the loop delay LOOP_DELAY = 3. Every alpha and rho is a sum of at most two powers of two, so a gear scales the product with one adder and no product waits on a gear shift. A gear shift moves the change of the proportional term into the integral on the same edge, so the fine word does not jump. The package cs_pkg holds alpha, rho, LOOP_DELAY and INTEGRAL_DELAY, and model/gears.py evaluates them.

| gear | alpha | rho | bandwidth at loop gain 0.78 / 1.0 / 1.25 (MHz) | peaking (dB) | largest pole radius |
|---|---|---|---|---|---|
| 0 | 1/8 + 1/16 | 1/128 | 2.49 / 3.43 / 4.31 | 2.30 / 2.28 / 3.18 | 0.948 |
| 1 | 1/8 + 1/256 | 1/256 + 1/1024 | 1.51 / 2.08 / 2.83 | 2.46 / 2.19 / 2.03 | 0.947 |
| 2 | 1/16 + 1/64 | 1/1024 + 1/4096 | 0.735 / 0.971 / 1.29 | 1.50 / 1.27 / 1.09 | 0.981 |

These figures come from the z-domain model in model/gears.py, not from a simulation. At a loop gain of 1.25, gear 2 exceeds the 1.25 MHz limit of the specification (1.29 MHz), and at 0.78 it falls under its 0.75 MHz (0.735 MHz), so the normaliser must hold the loop gain between 0.80 and 1.21 at every corner. Gears 0 and 1 keep every pole within 0.95.

## Register map

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 bias_en, 1 run, 3:2 start mode, 4 manual preset, 5 start-up, 6 FINE hold | rw | 0 | A rising run loads the preset words and starts in the start mode (1 COARSE, 2 MEDIUM, 3 FINE; 0 acts as 1). With manual preset set, PRESET supplies the words, and while run is clear the bank outputs follow PRESET one cycle after each write. Setting start-up hands bias, calibration and acquisition to the sequencer, and clearing it stops the loop. Start-up is repeated (cleared and set again) after the junction temperature has moved, because calibration holds only at the temperature at which it ran (datasheet, "Start-up, calibration and hops"). FINE hold is a test bit that keeps the controller in FINE (see Controller). |
| 0x01 | FCW | 20:0 | rw | 13.0 | Frequency command word. A write outside 9.0 to 18.0, or whose preset leaves 0 to 16, is refused and sets range_fail. In the cycle after an accepted write the loop's multiplier forms 1/P for the new word, and, once calibrated, the gain at its preset code is loaded; a write while running then restarts from the preset (hop). |
| 0x02 | GEAR_HOLD | 1:0 gear, 2 enable | rw | 0 | Pins the FINE gear (3 acts as 2). |
| 0x03 | PHASE_OFFSET | 17:0 | rw | 0 | Added to R_R when FINE realigns it (test offset, signed UI). |
| 0x04 | P_REF | 15:0 | rw | 800.0 | TDC stages per reference period. A write queues 1/P_ref and then 1/P on the serial unit (25 cycles each). RECIP is formed from 1/P_ref rounded to 14 bits and saturated under 1/512 per stage, so a P_REF under 512 stages gives a RECIP that is too small. |
| 0x05 | COARSE_STEP | 15:0 | rw | 1.0 | Coarse step in FCW units as written. A write queues the normaliser gain 512 / step on the serial unit (25 cycles) and ends the calibrated gain's interpolation. |
| 0x06 | CFW | 20:0 | rw | 13.0 | Central frequency word at c_mid with medium and fine at mid-scale. |
| 0x07 | C_MID | 4:0 | rw | 8 | Coarse code of CFW. |
| 0x08 | TRIM | 5:0 | rw | 32 | Unit-current trim, driven to the trim port. |
| 0x09 | TILT | 3:0 | rw | 8 | Upper-cell tilt, driven to the tilt port. |
| 0x0A | DUTY | 15:0 | rw | 0.5 | CKV high time H as a fraction of the period (H / P). |
| 0x0B | PRESET | 4:0 coarse, 13:8 medium, 22:16 fine | rw | 8, 32, 64 | Manual preset words, driven to the banks at once while run is clear and manual preset is set. A coarse value above 16 is refused and sets range_fail. |
| 0x0C | FE_LIMIT | 11:0 COARSE, 27:16 MEDIUM | rw | 0.75, 0.094 | abs(FE) under which COARSE and MEDIUM count towards their hold. |
| 0x0D | PHE_LIMIT | 11:0 loss, 27:16 lock | rw | 0.5, 0.1 | abs(PHE) above the loss limit counts towards loss of lock, and under the lock limit towards locked. |
| 0x0E | HOLD | 7:0 COARSE, 15:8 MEDIUM, 23:16 gear, 31:24 loss | rw | 4, 8, 16, 16 | Hold counts in reference cycles. The gear count also sets how long abs(PHE) must stay under the lock limit. |
| 0x10 | STATUS | see below | r, w1c 7:5 | 0 | Mode, gear, lock and sticky flags. Writing a one clears a flag. |
| 0x11 | WORDS | 4:0 coarse, 13:8 medium, 22:16 fine | r | 8, 32, 64 | Current bank words (coarse as a code). |
| 0x12 | PHE | 17:0, sign-extended | r | 0 | Exact phase error of the sample one cycle back. |
| 0x13 | FE | 19:0, sign-extended | r | 0 | Exact frequency error of the same sample. |
| 0x14 | RECIP | 23:0 | r | 0.01625 | 1/P = FCW / P_ref per stage. The PD and the filter use it saturated under 1/16 per stage (a CKV period of 16 stages or more). |
| 0x15 | GAIN | 18:0 | r | 512.0 | Fine codes per FCW unit. The loop uses it in steps of 1/16 and saturated at 1,024 (a coarse step of 0.5 FCW units or more). |
| 0x16 | AUTO_PRESET | 4:0 | r | 8 | Coarse preset of the last accepted FCW, c_mid + round(FCW - CFW). |
| 0x17 | SEQUENCE | 2:0 | r | 0 | Sequencer state: 0 off, 1 bias settle, 2 calibration, 3 preset, 4 acquisition, 5 failed. |
| 0x18 | STEP_LO | 15:0 | rw | 1.0 | Coarse step at c_lo in FCW units, as calibrated. |
| 0x19 | STEP_MID | 15:0 | rw | 1.0 | Coarse step at c_mid with the tilt divided out. |
| 0x1A | STEP_HI | 15:0 | rw | 1.0 | Coarse step at c_hi with the tilt divided out. |
| 0x1B | MEDIUM_RATIO | 5:0 | rw | 32 | Fine codes that the normaliser moves for each medium code it transfers, as calibrated. Calibration stores 8 to 63 only. Write it while run is clear, because a write moves the base of the fine word by the transfers already made. |

Unlisted addresses read as zero and ignore writes. The status port carries the same ten bits as STATUS.

| STATUS bits | meaning |
|---|---|
| 1:0 | mode: 0 idle, 1 COARSE, 2 MEDIUM, 3 FINE |
| 3:2 | gear |
| 4 | locked: FINE in its last gear (2, or the pinned gear) with abs(PHE) under the lock limit for the gear hold count |
| 5 | range_fail: a refused FCW or PRESET write, or the coarse word held at a rail for the loss count |
| 6 | lock_fail: four fall backs without reaching gear 2 |
| 7 | tdc_no_edge: a sample with no transition in the chain |
| 8 | busy: the serial unit has 1/P_ref, 1/P or a gain queued or running, or the multiplier is forming 1/P after an FCW write |
| 9 | cal_fail: calibration ended with a trim or tilt on a rail more than 2 % off, too few high and low times, a medium ratio outside 8 to 63, or a preset for FCW 9.0 or 18.0 outside the codes |

## Fixed-point formats

| quantity | format |
|---|---|
| FCW, CFW, R_R | UQ5.16 (R_R is UQ8.16, modulo 256) |
| PHE, PHASE_OFFSET | signed 8.10 UI, modulo 256 |
| FE | signed 10.10 FCW units, not wrapped |
| P_REF | UQ12.4 stages |
| 1/P (RECIP) | UQ0.24 per stage |
| 1/P_ref | UQ0.28 per stage, held in 24 bits, used to 14 bits (UQ0.23) |
| DUTY | UQ0.16 |
| COARSE_STEP, STEP_LO, STEP_MID, STEP_HI | UQ2.14 FCW units per code |
| GAIN | UQ11.8 fine codes per FCW unit |
| MEDIUM_RATIO | integer fine codes per medium code |
| FE_LIMIT, PHE_LIMIT | UQ2.10 |
| alpha, rho | integers in units of 2^-12 |
| integral | signed 15.20 fine codes |

## Controller

COARSE steps the coarse word by the rounded normalised FE (at least one code) and then waits three cycles for the new word to reach FE. In the cycle after an FCW write COARSE and MEDIUM make no step, and FINE holds its word and integral, since the multiplier then forms 1/P. It moves to MEDIUM after abs(FE) stays under its limit for the COARSE hold count. MEDIUM does the same with medium codes, and while abs(FE) is under its limit it still takes a code whenever the normalised error is three quarters of a medium code (24 fine codes) or more, so that FINE starts within one medium code. On entry to FINE the filter integral is cleared, the words keep their preset, and R_R is realigned to phi_V plus the phase offset. The realignment needs a sample whose next two reference periods ran on the current words, so it waits until the words have been unchanged for two cycles. A manual preset is already on the banks before run, so the realignment happens in the first FINE cycle. An automatic preset or a hop moves the words at entry, and the realignment then comes in the third FINE cycle (one cycle earlier gives a wrong phi_V). The registered PHE of the sample before the realignment is not aligned, so the fine word and the integral follow from the cycle after, and the fine word first moves two cycles after the realignment, with the proportional answer to the realigned PHE. When the integral-path word (the base plus the integral, without the proportional term) passes 96 or drops under 32, the next cycle moves one medium code into the fine word (medium +1 and fine less MEDIUM_RATIO, or the reverse). A proportional kick therefore never moves the medium word, and only drift does. Loss of lock in FINE (abs(PHE) over the loss limit, or a fine or medium word at its rail, for the loss count) returns to COARSE with a fresh preset. A medium word pushed against its rail for the loss count returns to COARSE from the coarse word reached. Without the start-up bit, TRIM, TILT, P_REF, DUTY, CFW, C_MID and COARSE_STEP are written from outside, as the transistor loop run does.

In gear 0 a start with a 0.25 UI phase error comes within the lock limit in about ten cycles, and the PHE then comes back to zero through a small undershoot over some twenty cycles. This tail is the integral giving back what it gathered during the pull-in, because the PHE samples of a type-II loop sum to zero over a phase step. It is not a bias of the decode. The decode reads each edge up to one stage late, which moves phi_V by a constant and is taken up by the realignment. In the RTL testbench (tb/tb_loop.sv, case fine_entry_manual, real-number DCO exactly on FCW 18, 20 ps TDC stages) lock is declared 19 cycles after the run write (20 with the earlier logic), and from cycle 60 to 100 after it the mean PHE is -0.002 UI, with every ten-cycle mean frequency within 75 kHz of FCW times FREF. A frequency error left by the preset lengthens the tail, so the settling run should preset the fine word as well as the medium word.

FINE hold (CTRL bit 6) is a test bit for measurements that must not be cut short by the controller. While it is set, the normaliser moves no medium code into the fine word and a loss of lock in FINE does not return to COARSE, so the medium word and the mode stay as they are. The filter, the fine word, the gears and the locked flag work as usual, and a drift larger than the fine bank leaves the fine word on its rail. The loss count is held at zero, so after the bit is cleared a loss of lock acts after the full loss count, and an integral-path word already past 96 or under 32 moves a medium code on the next cycle. The bit has no effect outside FINE, and a rising run or a hop still restarts from the preset. A write of CTRL sets every field, so the bit is set by writing CTRL again with the other fields unchanged. The loop bench's agreement runs write it on reference cycle 5, and the controller obeys it from cycle 6, the cycle before their medium step.

## Start-up and calibration

Setting the start-up bit of CTRL starts the sequencer (cs_seq). It enables the bias and waits 1024 reference cycles (20.5 µs) for it to settle, then runs the calibration (cs_cal). While calibration runs it drives the trim and tilt ports and the bank words, with medium and fine at mid-scale. Calibration writes each result into its register as it is measured (CFW, STEP_LO, STEP_MID, DUTY, P_REF, STEP_HI, MEDIUM_RATIO), and the serial unit forms the gain at each calibrated code as its step arrives. On success the sequencer loads the trim, tilt and C_MID, presets the coarse word for the FCW held in its register, waits for 1/P_ref, 1/P and the gain at the preset code on the serial unit, and sets run with the start mode of CTRL. On cal_fail the registers keep what was measured. From then on every accepted FCW write is a hop from its own preset. On cal_fail the sequencer stops in its failed state with run clear. Clearing the start-up bit stops a calibration in progress and hands the banks back to the controller.

Through the bias settling and the calibration the bias_bypass output holds the switch across the filter resistor on the bias cell's trim-leg gate line closed, so that line follows each trim step at once. It opens when calibration ends, whether it passed or failed, before the preset, and stays open through acquisition and hops. Without the start-up bit bias_bypass is open while the bias is on, as in the transistor loop run, which starts on a settled bias. It is closed out of reset and whenever the bias is off, so the next start settles at once.

Each pass sets its trim and tilt words and waits CAL_SETTLE = 320 reference cycles (6.4 µs), because a trim or tilt step kicks the trim-leg gate line even with the bypass closed. It then counts in eight slots of 64 cycles at c, c + 1, c + 1, c, c, c + 1, c + 1 and c, and sums the count increments of each code's four slots. The step is the difference of the two sums, and a settling tail common to both codes cancels in it to first order. Between slots of unlike codes the bank switches and the count waits CAL_SWITCH_SETTLE = 8 cycles, three for the new word to reach the count and the rest for the coarse DAC, which settles within 80 ns. Each code is still counted over 256 reference cycles, so a step that counts one CKV period per reference period reads 256 and one count is 0.4 %. A pass takes 865 cycles.

The wait comes from the bias bench (benches/bias.sp, schematic), which steps the trim through the closed bypass at every corner and reads the unit current's residue: 320 cycles leave at most 0.37 of a count at c_hi (900 MHz) in one plain 256-cycle window, at ss_m40C_1v14, which needs 298, and the interleaved slots cancel most of that. The 1024 cycles of bias settling leave the first count a residue under 1e-5. cs_pkg holds the constants.

| stage | codes | result |
|---|---|---|
| trim | c_lo and c_lo + 1, tilt 8, six passes of successive approximation | the largest trim whose step counts at most 256, as benches/dco.sp decides |
| tilt | c_hi and c_hi + 1, four passes | the largest tilt whose step counts at most 256 |
| steps | c_lo, c_mid and c_hi, each with the next code | STEP_LO, STEP_MID and STEP_HI, the upper two divided by the tilt factor 0.85 + 0.02 tilt |
| CFW | c_mid | the sum of the four c_mid slots over 256 |
| P_ref and duty | c_mid, or c_mid with medium 37 when the FREF phase did not rotate | 64 high and 64 low times from the first two transitions of each sample in the c_mid slots; P_ref is their mean sum times the c_mid count over 256, and DUTY is high over high plus low |
| medium ratio | c_mid with medium 16 and 48 (fine 64), then fine 0 and 127 (medium 32) in two passes summed | MEDIUM_RATIO, the medium span times 127 over 32 times the fine span, rounded |

The codes c_lo, c_mid and c_hi are 3, 6 and 10, as in benches/dco.sp, and the tilted cells start at c_mid. After calibration the normaliser's gain follows the preset code of each FCW, interpolated between the gains 512 / step at the three calibrated codes and held at the end values outside c_lo to c_hi, and it is loaded in the cycle after the FCW write, before the hop reaches the controller. COARSE_STEP keeps the value written. A write to COARSE_STEP returns the normaliser to the gain of the written step.

Calibration runs 15 passes, or 16 when the middle pass saw too few high and low times, and its length does not depend on the corner. The last two passes measure the medium step in fine codes at c_mid, where the banks share the coarse cells' mirror, so the ratio holds at every coarse code. The medium pass counts medium 16 and 48 in the slots of a step pass (about 400 counts apart), and the fine pass counts fine 0 and 127 twice into the same totals after 8 uncounted cycles (about 130 counts apart in all), which halves the weight of the counts' quantisation. The serial unit then divides the medium span times 127 by the summed fine span times 16, and the rounded ratio goes to MEDIUM_RATIO. One count of the summed fine span is about 0.2 of a fine code in the ratio, so the rounded ratio lies within about one fine code of the cells' and a transfer in lock moves the frequency by under one fine code. The medium span is kept in 10 bits until the divide, and with the fine-pass control, the second fine pass's flag and MEDIUM_RATIO the logic gains 24 flip-flops. In the logic bench's cold starts at the tt, ss and ff fits (model, one run of the logic testbench, which runs all three fits) calibration took 13,637 reference cycles (272.7 µs), and the sequencer reached acquisition 14,738 cycles (294.8 µs) after the start-up bit was set, against 11,328 and 12,430 cycles before the ratio passes.

cal_fail is raised when the trim ends at 0 or 63, or the tilt at 0 or 15, with its step more than 5 counts (2 %) from 256, when fewer than 64 high or low times were seen at both settings, when the medium ratio rounds outside 8 to 63 (MEDIUM_RATIO then keeps its value), or when c_mid + round(FCW - CFW) leaves 0 to 16 for FCW 9.0 or 18.0.

## Closed-loop bench

tb/tb_catch_step.sv closes the loop around the real-number models in models/ (cs_dco_model, cs_tdc_model and cs_vpa_model) with the fit of each corner, models/fit_CORNER.svh. model/fit_models.py writes those fits from the dco and tdc bench figures of a run folder. The DCO model sums per-code steps from the coarse sweep of dco.sp at the bench's trim and tilt, scales the steps from c_mid up by a tilt table and the whole by a trim table, and adds the medium and fine steps at c_mid. The trim table is the step at c_lo that dco.sp read at trims 0, 16, 32, 48 and 63 and at its search's trials, joined between neighbouring codes by a power law in the unit current 15 + trim. The tilt table is the step at c_hi read at tilts 0, 8 and 15 and at the search's trials, joined by straight lines. Nothing is extrapolated, and a fit whose log lacks an end code fails. The tilt table replaces the cells' design law 0.85 + 0.02 tilt, which the logic still divides out of STEP_HI: at tt the step at tilt 0 read 0.836 of the step at tilt 11, against 0.794 by that law. The fits in models/ come from `signoff sim signoff/catch_step.toml dco` and `tdc` with `--samples 0` at each corner, the ring and coarse DAC extracted, and name their run folders in their first lines. The TDC model takes its stage from tdc.sp, and the VPA counts every rising CKV edge up to CKR and drops every other edge above its rated 1.3 GHz. The models report a coarse word that is no thermometer code, an unknown bank bit, a chain shorter than half a period and a count rate over the rating.

The DCO model also filters the unit current that it sees. Each trim or tilt step leaves a residue of `settle_kick` (0.005) of the unit current on the side of the old word, which decays with `settle_tau_s` (2 µs), and the residues of successive steps add. The frequency follows the residue in 10 ns steps. Every cold start of the bench therefore calibrates under this settling. The settling after the bias is enabled is not modelled, since the transistor start-up reaches 0.1 % within 13.7 µs (design review Q2).

The bench runs at each corner a cold start with calibration at FCW 9.0, checks the trim, P_ref, DUTY, CFW, STEP_HI and MEDIUM_RATIO against the model and the bench, checks the step that each calibration pass counted against the model's settled step at that pass's words, locks at FCW 9.0, 9.37, 13.37 and 18.0, and times the hops from 18 to 9, 9 to 18 and 18 to 9.37. It then locks at 18.0 again and drifts the DCO by about 0.02 fine codes a cycle until the normaliser transfers a medium code, whose words alone must move the model's frequency by under one fine code, with the locked flag held from the transfer for 200 cycles. On the typical fit it then runs a phase kick that shows the loop delay, FCW writes of 24.0 and 31.0, loss of lock up and down, the FINE hold through a drift past the normaliser's threshold and through a loss of lock, each released again, both buses at their true times with the capture clock moved 1 ns either way, a VPA rated at 700 MHz at FCW 18, a fine bank of the wrong sign that ends in lock_fail, a die whose code 0 runs at 440 MHz, and a DCO 300 MHz above its fit, whose calibration is stopped once by clearing the start-up bit and must then raise cal_fail. It prints `failures = N`, and `make logic-bench` prints it beside the reset test's `unknown_outputs`.

With the ratio passes (one `make logic-bench`, model) the bench ran 126 cases with 0 failures. MEDIUM_RATIO read 28, 29 and 25 against the model's 28.65, 28.93 and 25.42 at tt, ss and ff, and the forced transfer moved the frequency by 0.65, −0.07 and 0.42 fine codes with the locked flag held.

The pass check (cases `*_cal_counts`) takes every pass up to the step at c_hi. Each step must lie within 4 counts of the model's, which leaves room for the quantisation of five counted stretches, and the mean error over the passes after a trim or tilt step, signed by the direction of that step, must lie within 1.5 counts. A settling tail that the slots fail to cancel shows in that mean.

Each timed hop also checks 1/P a cycle after the write against the model, within 2 %. On every cycle with the start-up bit set the bench also checks bias_bypass against the sequencer state, closed in bias settle and calibration and open in the preset and acquisition, and reports it after each corner's first lock, after its hops and over the special cases.

Run with `make logic-bench` and the fits of the extracted-core dco runs (model, not transistors): 111 cases, 0 failures, about one minute of CPU for this bench. Calibration ended on dco.sp's trim at every corner (21 at tt, 20 at ss, 17 at ff), with the step at c_lo within 0.01 % of the bench's. The hops settled within 300 kHz in 0.42 to 1.02 us. No model raised an assertion outside the dropping-counter case. A copy of the bench that kept the VPA model's highest frequency read at most 1189.9 MHz in the calibration-failure case, at the reset words (trim 32, tilt 8, coarse code 8) during bias settle with the 300 MHz offset, against the 1300 MHz rating. With the logic fault applied to a copy the bench gave 7 failures: the duty at every corner, and at ff the lock at 9.37 and the hop from 18 to 9.37.

With the interleaved slots and the settling model (one run of `signoff sim signoff/catch_step.toml logic`, model) the bench ran 114 cases with 0 failures in 1.5 minutes of CPU for both benches. The passes read within 1.28, 2.47 and 1.76 counts of the model at tt, ss and ff, and the signed mean after a step was 0.16, 0.11 and −0.14 counts. A copy with the settling switched off (`settle_kick` 0) read within 2.27, 1.77 and 2.52 counts with means of 0.06, −0.19 and 0.46, so what the cases see is the quantisation of the counts. The trims were those of the earlier logic at every corner. With the plain-window fault (`tests/faults/logic_cal_plain_window.patch`) applied to a copy the bench gave 4 failures: the pass check at every corner, with worst errors of 7.5 to 7.7 counts and signed means of 5.4 to 5.6 counts, and the trim at ss, which ended on 20 against the bench's 18. The duty fault, applied the same way, still gave 7 failures, the duty at every corner among them.

## Phase decode cases

tests/cases/phase_decode_cases.csv holds the decode cases that tb/tb_pd.sv runs against the logic. Each row describes one captured sample with a header line first. The expected values follow the decode rules exactly.

| column | content |
|---|---|
| name | case name |
| fcw | FCW |
| p_ref | stages per reference period, so P = p_ref / fcw |
| high | H, the CKV high time in stages |
| vpa_q | captured VPA count |
| vpa_sel | 1 when the retimer used a rising edge |
| taps | tdc_q as 96 characters of 0 and 1, tap 0 first |
| v | tdc_q[0] |
| k1, k2 | first and second transition index, -1 when absent |
| delta_r | stages since the last rising CKV edge |
| epsilon | 1 - delta_r / P |
| r_v | vpa_q plus one when vpa_sel is 0 and v is 1, modulo 256 |
| phi_v | r_v - epsilon, modulo 256 |
