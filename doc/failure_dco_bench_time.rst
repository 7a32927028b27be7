DCO bench run time and step count
=================================

Symptom
-------
``benches/dco.sp`` took 344 to 417 s of CPU a run, and CI runs it about 31 times, 24 of them mismatch samples.
Its 40 ps step limit left 22 to 50 steps a cycle above 500 MHz: code 16 read 2.8 MHz (0.25 %) slow against 5 ps
steps, and tt sample 7 read its step at c_hi and tilt 10 as 50.92 MHz against 48.85 MHz at 20 ps.

Cause
-----
Every reading followed a switch in one long run, and a switch kicks the unit line and ictl, which recover in about
6 ns, so each reading waited 10 to 25 ns at the step limit of the whole run. Every sample also read the bank spans
and carry records, which no row judges with mismatch.

Fix
---
Each frequency is read in a run of its own, from an operating point with ictl 3 mV above the running level of the
nearest readings, over two periods from 4 ns at a fiftieth of its period. The searches start at trim 15 and tilt
12 and follow the slope of their last two trials. A mismatch sample, told apart by two equal devices that differ
only under the mismatch models, reads the coarse codes alone, and ``model/bank_kick.py`` passes its missing carry
records only for a deck with those models. The model bench leaves the carry records out (``carry_records``).

Run
---
``signoff sim signoff/catch_step.toml dco`` on commits 67b86b7 and 0ec284a, extracted core, CPU a run in s:

=========================  =====  ====  ====
corner                     tt     ss    ff
before, nominal or sample  388    344   417
after, nominal             165    178   188
after, mismatch sample     64-77
=========================  =====  ====  ====

A frequency reads to 0.05 %, a step to 0.03 MHz and a carry kick to 0.0008 UI, its spread over the ring's phase at
the update (medium down 0.0026 to 0.0042 UI over eight phases, tt, code 3). Codes above 500 MHz read up to 2.8 MHz
faster at tt and ss, and the fine step at code 16 2.3 to 2.8 % larger. At ff the tilt fell from 12 to 11 (step at
c_hi 50.26 against 49.98 MHz), codes 8 to 16 by 1.3 to 5.3 MHz and step_max from 50.38 to 49.68 MHz. Five of eight
tt samples moved their tilt, and their steps span 48.39 to 51.36 MHz against 47.27 to 51.33 MHz. With the medium
mirror fault overlap_medium read 1.54, 1.57 and 1.41 steps at tt, ss and ff.
