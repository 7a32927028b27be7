Coarse step under mismatch at ff
================================

In the first full sign-off run, three of the eight fixed-seed mismatch samples at ff_m40C_1v26 gave a smallest
coarse step under the 44 MHz of ``step_min``, the least 40.9 MHz against 47.8 MHz without mismatch
(``benches/dco.sp`` as it then was, schematic).

Cause
-----
The operating points of seeds 1 to 8 at ff showed no device that moves a single step by more than about 2 %, so
the error lay in the reading. The bench read every coarse code in a fresh run from an operating point, and the
ckv buffer inside the ring is ac coupled through 96 fF with a bias time constant near 30 ns. At the start of a
run its input sits about 0.3 V from its running level, which pulls the ring by about 1.4 % with a time constant
near 8 ns (tt, code 3: 521.2 MHz 7 ns after the start, 513.6 MHz after 50 ns). Every step was the difference of
two such runs, and the error moved from sample to sample with the trim and tilt that the searches ended on.

Fix
---
``benches/dco.sp`` sweeps all seventeen codes and the bank spans in one run, stopping the run at each code
change, so every step is read in steady operation. The trim and tilt searches start from the levels of the
previous run, settle for 20 ns and four periods before their first step, and every window starts four periods
after its step. The largest step was then that of cell 2 at ff (55.9 MHz without mismatch against the 56 MHz of
``step_max``), because the cells were sized one by one at tt and the ring's gain per unit of current bends near
540 MHz at ff. In the first control chain cell 1 was narrowed from 7.22 to 7.08 µm and cell 2 from 7.50 to 7.20
µm, in the schematic and in the drawn cell, which passed DRC and LVS at the same area.

Run
---
``signoff sim signoff/catch_step.toml dco --corner CORNER --samples 8`` on the schematic (first control chain):

============  ============================  ==========================  ==========================
corner        no mismatch, least / largest  least over seeds 1 to 8     largest over seeds 1 to 8
============  ============================  ==========================  ==========================
tt_25C_1v20   46.94 / 50.55 MHz             44.81 MHz (seed 2, cell 3)  50.98 MHz (seed 3, cell 9)
ss_125C_1v14  47.12 / 49.55 MHz             46.04 MHz (seed 1, cell 6)  51.33 MHz (seed 5, cell 9)
ff_m40C_1v26  47.26 / 54.56 MHz             46.47 MHz (seed 8)          55.75 MHz (seed 6, cell 2)
============  ============================  ==========================  ==========================

Every sample holds 44 to 56 MHz at every corner. The searches then read with a coarser time step than the sweep,
which set the trim about one code low, until they took the sweep's 40 ps (``doc/design_failures.rst``).
