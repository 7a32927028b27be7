Bank span readings in the dco bench
===================================

Failure
-------
With the medium DAC's line mirror at half width (``tests/faults/medium_mirror_half.patch``, applied to a copy),
``benches/dco.sp`` at tt_25C_1v20 stopped on its own bank order check ("bank order check failed at code 16") and
printed no ``medium_span_steps``. The fault check counts that as a crash, so the fault was not caught at tt,
although the same bench printed 1.27 and 1.35 steps at ss and ff.

Cause
-----
The bench read each bank setting 0.5 ns and one and a half periods after the switch, over two periods. Runs that
held each setting for 40 ns (tt, codes 10 and 16, schematic) showed the ring settling within 1 MHz only about 3
ns after the banks switch, with a first period up to 60 MHz off, and after a coarse step the ring reads about 1.5
MHz fast for some 5 ns while the gate lines recover. At code 16 of the faulty circuit fine 127 then came out 0.17
MHz below mid-scale and tripped the check that every fine reading lies on its side of mid-scale. The sweep also
read the banks at code 1, because ``vector(17)`` in ngspice holds 0 to 16 and the flag of code 1 was already 1.

Fix
---
Each bank setting now waits 0.5 ns and four periods and is read over six periods, at the middle of that window's
own swing. The order check asks only that medium 0 and medium 63 lie below and above mid-scale and that fine 127
lies above fine 0, which no healthy reading can miss. The flags start from zero, so the banks are read at codes
0, c_lo, c_mid, c_hi and 16 only.

Run
---
After the search and cell changes of ``doc/failure_coarse_mismatch.rst``, ``signoff sim signoff/catch_step.toml
dco --samples 0`` on the schematic, with the medium mirror at half width, printed a medium span of 1.29, 1.34 and
1.36 steps at tt, ss and ff against the floor of 2, in 3.9, 3.2 and 4.1 minutes of CPU. The healthy circuit gave
2.81, 2.84 and 3.09 steps for the medium span and 2.64, 3.75 and 2.71 for the fine span.

Each reading is now a run of its own from an operating point (``doc/failure_dco_bench_time.rst``).
