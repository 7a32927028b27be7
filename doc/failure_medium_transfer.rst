Medium transfer off the cells' ratio
====================================

Symptom
-------
The model bench's drift run acquires 900 MHz under the bias filter's opening drift (−0.5 % over 30 µs), which
forces one medium transfer in lock. It read ``drift_phase`` at 0.086, 0.091 and 0.146 UI at tt, ss and ff against
0.1, and at ff the locked flag dropped for 56 cycles. Before the transfer the drift alone cost 0.043, 0.061 and
0.049 UI (``doc/bias_settling.rst``).

Cause
-----
The normaliser moved the fine word by a fixed 32 codes for each medium code, the design ratio of the unit
currents. The cells hold 28.7, 28.9 and 25.4 fine codes a medium step at tt, ss and ff (medium over fine step in
``models/fit_*.svh``), so each transfer was a frequency step of 3.1 to 6.6 fine codes, −0.71 MHz at ff.

Fix
---
Calibration measures the ratio in two passes at c_mid: medium 16 against 48, and fine 0 against 127 twice into
the same totals. The serial unit divides the spans, and the rounded ratio is stored in MEDIUM_RATIO (0x1B), which
the normaliser now uses for each transfer. The logic gains 24 flip-flops (``doc/registers.md``) and calibration
2,309 reference cycles, 13,637 in all. The model bench writes the fitted ratio rounded (29, 29 and 25), as it
writes the other calibration results.

Runs
----
Logic testbench (``make logic-bench``, model, the three fits): 126 cases, 0 failures. MEDIUM_RATIO read 28, 29
and 25 against the model's 28.65, 28.93 and 25.42 at tt, ss and ff. A transfer forced in lock at FCW 18 by a drift
of about 0.02 fine codes a cycle moved the frequency by 0.65, −0.07 and 0.42 fine codes, and the locked flag held.
A first form with one fine pass read 29 at tt in one run and 28 in another (the counts' quantisation), and 26 at ff.

Model bench (``signoff sim signoff/catch_step.toml model --corner C``, the logic around the fits that each run
measured on the extracted core, model, folders ``/tmp/transfer/model_tt``, ``model_ss_125C_1v14`` and
``model_ff_m40C_1v26``): ``drift_phase`` read 0.043, 0.061 and 0.049 UI at tt, ss and ff with no unlocked cycle
after the first lock, and the hops from 450 to 900 and back took 0.64 and 0.68, 0.86 and 1.06, and 0.46 and
0.70 µs.

``catch_step:spec:drift_phase`` left ``signoff/pending``. The transistor loop bench, the flow and mismatch samples
were not run with this logic. The loop bench and ``tb/tb_loop.sv`` write no MEDIUM_RATIO and keep the reset
value 32, as before.
