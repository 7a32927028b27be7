Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases by arithmetic and reported faults that they could show. A second review of
the plan added cases C1 to C6, also found by reading, not by simulation. The table keeps each failing
case, its severity, the fix, and the test or run that covers it. Rows marked *planned* name a part that
is not built yet; that part and its case stand in ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The TDC period was learnt from rise-to-fall distances, which at 450 MHz and the fast corner lie in
       the chain on only 5 % of FREF phases. After a hop from 18 to 9 the period is stale, ε reads double
       and COARSE never settles. The rise-to-fall distance is also only the high time.
     - blocks hop rows
     - P_ref (stages per reference period) is held as a register. Every FCW write sets the reciprocal
       period from FCW and P_ref at once. A running mean only tracks drift.
     - RTL: the reciprocal period in ``cs_pd`` (``tb_pd``). ``tb_catch_step`` checks the period a cycle
       after each timed hop (cases ``*_period``, hops 18 to 9, 9 to 18 and 18 to 9.37) with each corner's
       fitted TDC.
   * - R2
     - Single power-of-two α and ρ with the real loop delay d = 2 give no pair inside the bandwidth and
       peaking rows. Gear 0 at α = 1/2 had a pole outside the unit circle.
     - blocks bw and peaking rows
     - α and ρ are sums of two powers of two chosen in the z-domain with d = 2, held once in ``cs_pkg``.
     - ``model/gears.py`` prints bandwidth, peaking and pole radius per gear. ``tb_filter`` and
       ``tb_catch_step`` (``filter_impulse_d``) show d with an impulse. The model bench prints bandwidth
       and peaking from ``cs_pkg`` at each corner.
   * - R3
     - A ring period T = T_int + k/I whose unstarved part grows 1.5 to 1.8 times at ss spreads the coarse
       steps to 48.5 to 60 MHz, and a tt table in the normaliser then misses the fine gain.
     - blocks step rows
     - The starving current sets the delay (minimum-length inverters, unstarved ring at 2.7 GHz or more
       at ss). One trim at c_lo and a 4-bit tilt of the upper cells at c_hi.
     - ``benches/dco.sp`` at every corner with the product's trim order prints every step and the
       unstarved frequency.
   * - R4
     - tdc_q and vpa_q change after their sampling edges while the logic captured them on the same
       FREF rising edge, so ε[k] paired with R_V[k−1] on silicon while every simulation passed.
     - breaks lock on silicon
     - The logic captures both buses on the falling FREF edge.
     - ``cs_pd`` negedge capture. ``tb_catch_step`` launches tdc_q and vpa_q at their true times and
       moves the capture clock by 1 ns either way (``capture_early_1ns``, ``capture_late_1ns``).
   * - R5
     - A free-running 70-stage TDC keeps an edge in flight, so the transistor loop took hours a corner, and
       lock was judged after the medium step.
     - lock, spur and agree time out
     - The chain is gated to a window around FREF. loop.sp holds gear 0 and judges lock, spur and power on
       ten settled cycles before the medium step.
     - CPU times of every bench at each corner are recorded in ``doc/design_failures.rst``. Agreement
       with a planted 30 % fine-DAC gain error: *planned* with ``loop.agree_pct``.
   * - R6
     - Medium and fine at mid-scale add about 106 MHz, so a die with code 0 near 390 MHz presets code −1
       for FCW 9.0.
     - breaks lock at FCW 9.0
     - The range rows are measured with medium and fine at mid-scale.
     - ``dco.f_min_mhz`` and ``dco.f_max_mhz`` are defined so in ``benches/dco.sp``.
   * - R7
     - range_fail came from code arithmetic alone, so FCW 24 was accepted while the VPA dropped edges.
     - breaks lock silently
     - range_fail for FCW outside 9.0 to 18.0 (write refused) and for a word at its rail while FE pushes
       outward; lock_fail after four fall backs.
     - RTL range check on FCW writes. ``tb_catch_step``: ``refused_24.0``, ``refused_31.0``,
       ``dropping_counter_18.0`` and ``lock_fail_fine_sign``.
   * - R8
     - Calibration counted over 32 cycles, so the trimmed step landed anywhere from 48 to 52 MHz.
     - costs step and bandwidth margin
     - Calibration counts over 256 cycles. dco.sp uses the same trim order with exact edge times.
     - dco.sp trim order. ``tb_catch_step`` (``*_trim``) compares cs_cal's trim and step with dco.sp's
       at each corner's fit, within 1 %.
   * - R9
     - Step tolerance, count resolution, trim LSB and a high-time period stacked to a loop gain of 0.75.
     - costs bandwidth margin
     - R1, R3 and R8 remove the duty, tilt and count terms. The normaliser budget is ±15 %.
     - The model bench prints the loop gain beside bandwidth at each corner (0.95 at tt and ss, 1.05 to
       1.14 at ff).
   * - C1
     - The sampled count changed where the retimer switched edges while ε wrapped at the CKV rising edge,
       so φ_V was one period off over part of each phase rotation at FCW 9.37.
     - breaks lock at fractional FCW
     - The retimer chooses the edge kind from an early tap, the selection is captured with the count,
       and the decode adds one when a falling edge retimed while CKV was high at FREF_D, so the count
       changes exactly where ε wraps.
     - ``benches/phase.sp`` judges decoded R_V − ε against true edge times over a sweep of FREF phase
       (``phase.slips``); ``tb_pd`` and ``model/phase_decode.py`` test the rule.
   * - C2
     - ε assumed 50 % duty when only a falling edge lay in the chain, an error of 0.05 UI at 451 MHz and
       the fast corner that the loop passes to the output.
     - costs jitter at fractional FCW
     - The decode takes the high time as its own register (DUTY), which ``cs_cal`` sets from separate
       counts of high and low times.
     - ``tb_pd`` cases with a high time other than half a period. ``tb_catch_step`` (``*_duty``) with a
       model duty of 0.45, and the logic fault that swaps the duty numerator.
   * - C3
     - Realignment on entry to FINE removed the phase error that the transistor run had to settle, so
       the lock window could pass with no correction at all.
     - hides a loop that does not correct
     - A phase-offset register is added to R_R after realignment. The loop bench sets 0.25 UI, and lock is
       judged only after some PHE magnitude above 0.2 UI. The settling run keeps that offset, while the
       transistor runs now start in lock at zero offset (H2).
     - ``model/measure.lock_window`` and its tests; the loop bench's settling run.
   * - C4
     - The plan had no layout for the DCO core and coarse DAC, so every row could pass with nothing drawn.
     - a required part missing
     - ``layout/dco_ring.py`` and ``layout/dco_coarse_dac.py`` draw both cells, and
       ``signoff/dco_core.toml`` checks them (``doc/layout.rst``).
     - ``signoff run signoff/dco_core.toml``: DRC, LVS, PEX, ``ring.unstarved_mhz`` and
       ``coarse_dac.settle_ns`` on the extracted cells at three corners. The dco bench of
       ``signoff/catch_step.toml`` on the extraction with its fingers merged, nominal and eight mismatch
       samples at each of the three corners, the model bench at each corner, and the loop bench at tt
       (``doc/layout.rst``). The whole sign-off run of the CI run ran every bench of
       ``signoff/catch_step.toml`` on the extraction at the three corners.
   * - C5
     - The normaliser took the fine step from tilted coarse cells while the fine bank is not tilted,
       a loop gain of 0.87 at a tilt of 1.15.
     - costs bandwidth margin
     - ``cs_cal`` divides the steps at c_mid and c_hi by the tilt factor before the bank ratios apply.
       The loop bench sets the normaliser from the fine step measured at the corner.
     - ``tb_catch_step`` (``*_step_hi``) at each corner's fit.
   * - C6
     - Calibration could succeed on a DCO that misses the range, and the testbench accepted either flag.
     - hides a part that cannot reach 450 MHz
     - At the end of calibration ``cs_cal`` checks the presets for FCW 9.0 and 18.0 and raises cal_fail.
     - ``tb_catch_step`` requires cal_fail for a DCO whose range misses the preset
       (``cal_fail_range_miss``).

The first loop was reviewed block by block, with runs at tt, and faults F1 to F11 were found.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The transistor run started under ``uic``, so the cap_cmim inner nodes and the PSP internal nodes
       started at 0 V. VDDA fell to 0.12 V, the ring started near 2.8 GHz and drifted for hundreds of
       nanoseconds.
     - blocks lock_typical
     - No ``uic``. The .ic lines hold the code nodes and one ring node only while the operating point of the
       whole deck is found. The logic sees an event at the operating point, so its outputs return after
       its 21 ps delay, and the 50 fF route of each word holds the start level through that gap.
     - ``loop.start_error_pct`` at each corner, within 1 % for ``loop.locked``; ``tests/test_loop_judge.py``.
   * - F2
     - ``correction()`` read the fine word's kick one trace row late, and refused a loop that corrects.
     - blocks lock_typical
     - The kick is the change into the row before the realignment shows. ``judge_trace()`` and
       ``check_correction()`` work on a trace and edge times.
     - ``tests/test_loop_judge.py`` on the recorded tt settling trace and its sign-flipped twin.
   * - F3
     - The phase bench passed a stuck tap, counted an unmatched word as no slip, and nothing judged TDC
       bubbles. The ss sweep ran past its limit.
     - hides a phase-domain fault
     - An unmatched word is a slip, slips are judged at 0.1 UI, and ``model/tdc_bench.py`` fails the tdc
       bench on a bubble. The sweep places 20 points beside the crossings that decide it.
     - ``tests/test_phase_bench.py``, ``tests/test_tdc_bench.py``; phase and tdc benches at three corners
       (``doc/failure_phase_sweep.rst``).
   * - F4
     - The README claimed lock at ff where the run had stopped, and quoted the ss drift as a tt reason.
     - misleads the reader
     - Every figure names its corner, bench and source.
     - README results table.
   * - F5
     - Four of twelve register writes were tested, so half the loop gain left the tests green.
     - hides a gain error
     - Every write is asserted with literal words, and a second test follows the measured steps.
     - ``tests/test_corner.py``.
   * - F6
     - ``tb_pd`` compared the case file with itself and passed a file cut to 5 rows.
     - hides a decode fault
     - The bench checks the DUT against generated cases and requires every row.
     - ``tb_pd`` with ``tests/cases/phase_decode_cases.py``.
   * - F7
     - The logic benches, lint and synthesis ran with 96 taps against the product's 80.
     - tests a different design
     - NT = 80 everywhere.
     - ``make rtl-test``, ``rtl-lint``, ``rtl-synth``.
   * - F8
     - ``read_wrdata`` dropped a garbled first row, and four measurement functions were unused and untested.
     - hides a broken waveform
     - A names line is accepted only when it starts with ``time`` and holds no number. The unused functions
       were removed.
     - ``tests/test_measure.py``.
   * - F9
     - Three of eight mismatch samples at ff gave a coarse step under 44 MHz.
     - blocks step_min
     - The dco bench read each code from a fresh start, where the buffer's ac coupling pulls the ring by
       about 1.4 %. The sweep now runs as one transient from the ring's running levels. No device was
       resized (``doc/failure_coarse_mismatch.rst``).
     - dco bench with eight samples at each corner: every step holds 44 to 56 MHz (least 44.81 MHz at tt,
       largest 55.75 MHz at ff) after coarse cells 1 and 2 were narrowed and the searches settle before
       their first step.
   * - F10
     - The settling run at ff stopped on a time-reversal message from the Icarus shim.
     - blocks the ff rows
     - The logic's output delay exceeds the deck's largest step, so d_cosim never cuts a step back
       (``doc/failure_cosim_ff.rst``). ``write_params()`` refuses a deck whose step exceeds it.
     - Settling runs at tt and ff; ``tests/test_corner.py``.
   * - F11
     - The transistor run costs about 8 to 19 s of CPU a nanosecond, and the sign-off run's time was not
       known per bench.
     - CI time
     - The dco bench was halved (about 3 minutes a corner) and the phase sweep cut to 20 points. The loop
       deck restores ngspice's truncation tolerance (``xtrtol=7``), which saved a fifth, and its transistor
       run now takes about 25 minutes of CPU at each corner. CPU times per bench and corner are in
       ``doc/design_failures.rst``.
     - ``doc/design_failures.rst``, section Run time of the benches.

The landed loop and its drawn core were then read again as a design review, with the whole sign-off run on a
clean clone. Cases G1, G6 and G10 of that review concern the DCO's control chain, which was redesigned for
them, and G2, G5, G9 and G13 the bank updates and the loop bench that they upset. The new chain got the same
review as a change of architecture: one reviewer who had no part in it read the specification, the plan and
a one-page description of the chain, worked the cases Q1 to Q6 by arithmetic and by small ngspice runs of
the schematics, and reported only what it could show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The jitter estimate gave 96.9 ps at tt against 15 ps. The bias cell's beta multiplier, which every
       bank cell mirrored, and the near-weak-inversion control mirror set the slow part, and at the first
       cut's ring current the white part alone used 8.2 ps.
     - blocks jitter
     - The quiet chain (``doc/failure_jitter.rst``): no control mirror, five times the ring's current, the
       banks on a quiet low-impedance unit line, and one filtered node behind the trim legs.
     - Model bench, ``model.jitter_ps`` at tt (an estimate).
   * - G6
     - Jitter and the ring's phase noise were printed at tt alone.
     - hides the worst corner
     - The model bench prints both at every corner, labelled as estimates. The limits judge jitter at tt.
     - Model bench at tt, ss and ff.
   * - G2
     - A fine update across 64 cost the ring 0.05 to 0.11 UI, which set the spur at ff and the agreement.
     - blocks spur and agree
     - The bank cells dump into a node held near ictl's level by an nmos replica with a bleed, through nmos
       switches driven on matched paths, and the medium cells are cascoded (``doc/failure_bank_carry.rst``).
       Every carry costs at most 0.005 UI at 450 and 900 MHz at every corner.
     - dco bench, ``dco.kick_fine_ui`` and ``dco.kick_medium_ui`` (rows ``carry_fine`` and ``carry_medium``);
       loop bench, ``loop.spur_dbc``.
   * - G5
     - The controller moved the medium word itself inside the agreement window, so tt gave no figure.
     - blocks agree
     - A test bit of CTRL (bit 6) holds the controller in FINE with no normaliser transfer and no fall back.
       The four agreement runs write it two cycles before the medium step, and the controller obeys it
       from the cycle before.
     - Logic bench case ``fine_hold_13.37``; loop bench ``loop.agree_pct`` at every corner.
   * - G9
     - At ff the loop settled into a three-cycle pattern across the fine carry that the spur figure, which
       looks at 50 MHz and its harmonics only, did not see.
     - hides a spur
     - G2's carries. The loop bench also prints the largest spur at any offset up to 25 MHz and the CKV edges'
       rms deviation from a quadratic trend, as the deterministic jitter of a noiseless run.
     - Loop bench, ``loop.spur_any_dbc`` and ``loop.deterministic_jitter_ps`` (``tests/test_measure.py``).
   * - G10
     - A charge Q that reaches a filtered line of source resistance R costs the ring K·gm·R·Q of phase,
       whatever the line's capacitance, and the filters tried on copies sat on the cells' gate lines.
     - costs spur and settling
     - The one filtered node, pf, carries only the trim legs' gates, whose drains sit on the unit line iref
       (about 200 ohm), so no switching drain reaches it. Bank updates are read five time constants of iref
       after each step.
     - ``benches/dco.sp`` (bank spans 25 ns after each step, each carry's cost from fits 25 ns after it and
       the shift of pf across it), ``benches/coarse_dac.sp`` (settling read over whole ring periods); Q5.
   * - G13
     - ``make sim`` ran 40 minutes with no output after the extraction and ended with make's Error 1.
     - blocks the first use
     - ``make sim`` runs signoff through ``model/sim_progress.py``, which prints on stderr when each loop run
       starts and ends and the reference cycle that its trace has reached, on every tenth new cycle or after
       a minute without a line, with an estimate of the time left. It passes signoff's status through, or
       exits with 1 when signoff exits 0 but no run logged a reference cycle or a trace line could not be
       read. G5 gives the agreement at tt.
     - ``tests/test_sim_progress.py``; a whole ``make sim`` on a fresh clone of commit 6872ddc (24 minutes,
       progress printed, exit 0).
   * - Q1
     - The trim legs' drain switches lost their gate drive as iref rose: at ss, −40 °C, 1.14 V and trim 63
       each switched leg carried 6.4 µA against 8.7 µA, and the trim spanned 0.5 to 1.6.
     - blocks step_min at the crossing
     - Each leg unit has its own pmos switch at its source, held on for the fixed legs.
     - DC sweep of the trim at tt, ss, ff and ss −40 °C 1.14 V: 1.00, 2.00, 3.00 and 4.00 times the
       trim-0 current at 0, 21, 42 and 63. The crossing run of the dco bench.
   * - Q2
     - With the bypass closed the filtered line still needs 2 to 4 µs to slew and settle, against the
       sequencer's 64-cycle wait, so the first calibration window read a moving current.
     - costs calibration accuracy
     - With 40 pF on the line the unit current settles to 0.1 % in 6.7 to 13.7 µs after enable; the
       sequencer waits 1024 reference cycles (20.5 µs).
     - A start-up transient of the bias at four corners; ``tb_catch_step`` cold starts with the new wait.
       The bias bench's trim steps through the closed bypass, row ``bias_trim_wait``
       (``doc/bias_settling.rst``).
   * - Q3
     - A bank update puts its drain node's charge into ictl: fine 63→64 −0.008 UI, 64→63 −0.012 UI and
       medium 31↔32 −0.021 UI at 900 MHz, because the off cells sit at vdda.
     - costs spur margin
     - As G2. The scratch bench of ``doc/failure_bank_carry.rst`` read these carries two to three times
       larger before the fix.
     - As G2.
   * - Q4
     - Medium and fine cells of narrow width missed their ratios to the unit by up to 46 %, so the loop
       gain at ff left the bandwidth rows.
     - blocks bw rows
     - Medium cells 2.5 µm by 8 µm and fine cells 0.3 µm by 36 µm, which hold their ratios within about
       4 % at tt, ss and ff.
     - dco bench bank steps at every corner; model bench ``bw_*`` rows.
   * - Q5
     - Opening the bypass moves pf by the trim legs' gate leakage across 1 Mohm: the unit current shifts
       by −0.6 % at tt and −2.2 % at ff, 125 °C, 1.14 V, with the filter's time constant.
     - costs margin
     - None needed at the sign-off corners: at trim 63 the shift is −0.18 to −0.41 % with 33 to 50 µs, inside
       the 0.5 % and 30 µs that the loop tracks within 0.05 UI (``doc/bias_settling.rst``).
     - Bias bench, rows ``bias_open_shift`` and ``bias_open_tau``; model bench drift run, rows
       ``drift_phase`` and ``drift_fine``.
   * - Q6
     - The first budget took the trim legs' noise as thermal, and .noise shows them flicker-dominated:
       −149.5 dB/Hz of relative current noise at 1 MHz in all, against −153.4 in the budget.
     - costs jitter margin
     - The filter grew from 10 pF to 40 pF, which takes the filtered bias and the resistor out of the band
       above 30 kHz. The noise bench sums device by device.
     - Model bench, ``model.jitter_ps`` at tt.

The same review's cases G3, G8, G11 and G12 concern the loop logic and the README. The lean logic answers
G3, G8 and G12 (``doc/failure_lean_logic.rst``), and the interleaved calibration counts answer G11
(``doc/failure_cal_settling.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G3
     - The routed logic held 32,046 instances and 1,419 registers on 370,276 µm² and drew 10.87 mW at
       50 MHz, six times the analog loop and fourteen times the drawn core, and its flow took 30 to 37
       minutes of each CI run.
     - costs power, area and CI time
     - One inversion of FREF at the root of the clock, kept single through the stock CTS step. The fine word
       follows the registered phase error through one multiplier, so every per-cycle product of values
       that change only at a write, a shift or a calibration step is gone. One shared serial unit forms
       1/P_ref, 1/P, the gains and calibration's products. Clock gates (``sg13g2_lgcp_1``) hold every
       register written by the bus, calibration or the serial unit, and calibration itself, still. The TDC
       word is decoded before its capture, and calibration's results go straight to their registers.
     - Flow bench (``flow.*``), logic bench and reset test; model bench hops at tt, ss and ff.
   * - G8
     - The README read as a log of attempts.
     - hides the IP's front page
     - The README gives what the IP is, its diagram, its results, set-up and operation, each figure with
       its run, and the history moved to ``doc/design_failures.rst`` and the failure notes.
     - README.
   * - G12
     - A serial multiplier would be late at a gear shift: FINE needs gain·α·(1/P) and gain·α·duty on the
       first cycle of each gear, about 36 cycles of a radix-2 unit against a gear hold of 16.
     - blocks the hop figures
     - No product waits on a gear shift, since α and ρ scale the one product with an adder each. At a hop
       1/P for the new FCW is formed on the loop's multiplier, and the gain at the new preset is interpolated
       between the three calibrated gains, both in the cycle after the write and before the hop reaches
       the controller. The bus is now taken on the falling edge of its own cycle, so the controller sees
       the hop on the same cycle as before. The serial unit forms only what changes at a P_REF,
       COARSE_STEP or STEP write and at calibration.
     - Logic bench: each timed hop reads 1/P and the gain a cycle after the write against the model and
       the calibrated steps, and the fine word across both gear shifts of its acquisition; model bench
       ``hop_up_us`` and ``hop_down_us`` at tt, ss and ff.
   * - G11
     - Each calibration step was the difference of two 256-cycle counts taken 8 cycles after a trim or tilt
       step, and the filtered gate line's tail biases a count by about f·r·T. With a residue of 0.5 % of the
       unit current settling with 2 µs, the step at c_hi read 7 counts off against a count of 0.4 %.
     - costs calibration accuracy
     - Each pass waits 320 cycles, the wait that the bias bench needs on transistors at every corner and
       crossing (at most 0.37 of a count in a plain window), and counts c and c + 1 in eight interleaved
       slots of 64 cycles, so a common tail cancels to first order. The constants are in ``cs_pkg``.
     - Bias bench (``bias.wait_lsb``, ``doc/bias_settling.rst``). Logic bench: the DCO model settles
       after each trim or tilt step, and the cases ``*_cal_counts``
       check every pass's step at tt, ss and ff. The logic fault ``logic_cal_plain_window`` restores the
       plain windows and must fail them.

The same review's cases G4 and G7 concern the DCO at the crossings of the specification's ranges and the
calibration that trims it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G4
     - At ss, −40 °C and 1.14 V the coarse step fell to 24 MHz at the top codes with the tilt on its rail, and
       the trim ended on a rail at both temperature crossings. With the quiet chain the slow, cold crossing
       held, but at ff, 125 °C, 1.14 V and bcs passives the trim sat on its lower rail and the lowest cells
       stepped up to 56.6 MHz against 56.
     - blocks step rows inside the operating range
     - The quiet chain's headroom stack holds the upper codes. The trim's fixed part went from 21 to 15 leg
       units, so the trim spans 15 to 78 units and every crossing ends inside it (trim 3 to 53).
     - ``python3 crossings/run.py --bench dco`` at the four crossings, every nominal step 48.7 to 50.5 MHz
       (``doc/crossings.rst``); dco bench at tt, ss and ff.
   * - G7
     - The model's trim scale was extrapolated from the two to four codes next to the trim search's answer
       (0.17 at trim 0 against 1.0 at trim 18 at tt), which drove the VPA model to 1354 MHz in the
       calibration-failure case, and the tilt followed the cells' design law, which no code measured.
     - costs calibration accuracy, VPA rating in the model
     - In its nominal run the dco bench also reads c_lo and c_lo + 1 at trims 0, 16, 32, 48 and 63 and c_hi
       and c_hi + 1 at tilts 0, 8 and 15, and prints every trim and tilt code it read. ``model/fit_models.py``
       joins measured neighbours only, by a power law in 15 + trim and linearly in the tilt, and fails
       without an end code. Without the passes at 16, 32 and 48 the law missed the step at 48 by 1.8 % at
       ss, and the measured tilt 0 step was 0.836 of that at tilt 11 at tt against 0.794 by the design law.
     - Fits from ``signoff sim`` dco and tdc runs at tt, ss and ff, ring and coarse DAC extracted
       (``build/signoff/fit_dco_CORNER``, ``fit_tdc_CORNER``), trim scale 0.51 to 0.56 at 0 and 1.76 to
       1.98 at 63. Logic bench (``make logic-bench``): 111 cases, 0 failures, calibration on the bench's
       trim at every corner (21, 20, 17) with the step at c_lo within 0.01 %, and at most 1189.9 MHz at
       the VPA model in the calibration-failure case (a copy of the bench that kept the highest frequency).
       ``tests/test_fit_models.py``.

The third review read the quiet loop with a whole clean-clone sign-off run (cases H1 to H6). H3 is the open
calibration through the filtered lines. The fits now come from measured codes (G7), and the bias bench and
the model bench's drift run judge the filter's settling and its opening (``doc/bias_settling.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - A clean-clone CI run took 150.5 minutes of wall time and 851 CPU-minutes on 8 cores on a slower host
       (84 and 474 here). Each dco bench run took 12 to 15 minutes and ran 25 times, the loop bench 44 to 50
       minutes a corner, and the faults 36.5 minutes after the rows.
     - CI past its limit, nothing lands
     - The dco bench reads each frequency over two periods in a run of its own, from an operating point at
       the running levels and at 50 steps a cycle, and its searches start at the corners' codes and follow
       the slope of their last two trials (``doc/failure_dco_bench_time.rst``). A mismatch sample, told
       apart by two equal devices that differ only under the mismatch models, skips the bank spans and
       carry records, which no row judges with samples, and the model bench skips the carry records. The
       transistor runs start in lock and run 15 reference cycles instead of 18. The faults stay on the
       shortest benches that show them.
     - Wall and CPU time of the last clean-clone CI run in the README, bench times in
       ``doc/design_failures.rst``.
   * - H2
     - The transistor run's last ten cycles held its correction of the 0.25 UI start offset (fine word 117
       to 78, PHE +0.23 to −0.18 UI), so the largest spur lay at 7.5 MHz, the bottom of the search, and the
       deterministic jitter was that correction.
     - spur figures not those of a locked loop
     - The transistor runs start in lock at zero offset from words read on transistors at the loop deck's
       step (``doc/failure_loop_start.rst``). Spur, largest spur and deterministic jitter come from the
       plain run's last ten cycles, which lock requires to hold every PHE under 0.1 UI and the fine word
       within ±2 codes. The stepped twin shows the count and the correction's sign.
     - Loop bench (``loop.locked``, ``loop.transistor_fine_range_codes``, ``loop.spur_dbc``);
       ``tests/test_loop_judge.py``, whose synthetic clock settles from 0.25 UI beside a −40 dBc tone at
       12.5 MHz, and the locked window reports the tone.
   * - H3
     - The logic closes its loops around the first chain's fitted DCO, and calibration through the open
       filter is not built.
     - costs calibration accuracy
     - The fits are those of the present chain on the extracted core (G7). The bias bench reads the trim
       steps' settling through the closed bypass and the opening's shift, and the model bench acquires
       under the opening's drift.
     - Bias bench (``bias.*``) and model bench (``model.drift_*``), ``doc/bias_settling.rst``; the drift
       row holds at every corner with the transfer at the calibrated ratio
       (``doc/failure_medium_transfer.rst``).
   * - H4
     - No row used the output buffer's bench, so CI never ran it.
     - figure not checked in CI
     - Project rows for the duty at the stub end at 450 and 900 MHz (45 to 55 %) and the slower 20 % to
       80 % edge at 900 MHz (at most 111 ps, a tenth of the period) at every corner.
     - outbuf bench (``outbuf.duty_450_pct``, ``outbuf.duty_900_pct``, ``outbuf.edge_900_ps``);
       ``tests/test_outbuf_bench.py``.
   * - H5
     - The area table left out most of the analog area, among it the bias filter's 40 pF.
     - area misreported
     - ``model/area.py`` takes the drawn blocks from their layouts and estimates the others from their
       devices under the kit's layout rules, with a stated fill factor. The datasheet gives every block and
       the IP's total.
     - ``tests/test_area.py``; datasheet, section Area.
   * - H6
     - The failure notes read as logs (up to 489 lines) and the README scrolled past its results.
     - hides the design
     - Each failure note is at most 40 lines (symptom, cause, fix, run), and the README at most 110.
     - ``doc/``, README.
   * - T1
     - Calibration holds the range, coarse step and loop gain only at its junction temperature; nothing
       tracks temperature afterwards.
     - range lost without a flag
     - The host repeats start-up after the temperature moves.
     - Datasheet, "Start-up, calibration and hops"; register map, CTRL.
