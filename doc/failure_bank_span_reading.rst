Bank span readings in the dco bench
===================================

Failure
-------
With the medium DAC's line mirror at half width (``tests/faults/medium_mirror_half.patch``, applied to a
copy), ``benches/dco.sp`` at tt_25C_1v20 stopped on its own bank order check ("bank order check failed at
code 16") and printed no ``medium_span_steps``. The fault check counts that as a crash, so the fault was not
caught at tt, although the same bench printed 1.27 and 1.35 steps at ss and ff.

Cause
-----
The bench read each bank setting 0.5 ns and one and a half periods after the switch, over two periods, at
the crossing level of the mid-scale window. Runs that held each setting for 40 ns at codes 10 and 16 (tt,
trim 18, tilt 8, schematic) showed the ring settling within 1 MHz only about 3 ns after the banks switch,
with a first period up to 60 MHz off. After a coarse step the ring also reads about 1.5 MHz fast for some
5 ns while the gate lines recover. Two-period readings in that tail moved fine 127 by several MHz. At code 16
of the faulty circuit fine 127 came out 0.17 MHz below mid-scale, and the check that every fine reading lies
on its side of mid-scale tripped. The healthy circuit came close to the same trip at code 10, where fine 127
read only 0.76 MHz above mid-scale.

A second slip made the sweep read the banks at code 1 as well. ``vector(17)`` in ngspice holds 0 to 16,
so the flag of code 1 was already 1.

Fix
---
Each bank setting now waits 0.5 ns and four periods and is read over six periods, at the middle of that
window's own swing. The order check asks only that medium 0 and medium 63 lie below and above mid-scale and
that fine 127 lies above fine 0, which no healthy reading can miss. The flags start from zero, so the banks are
read at codes 0, c_lo, c_mid, c_hi and 16 only.

Result
------
``signoff sim signoff/catch_step.toml dco --samples 0`` on the schematic gave these figures.

.. list-table::
   :header-rows: 1

   * - Run
     - medium span (coarse steps)
     - fine span (medium steps)
     - CPU time (minutes)
   * - tt_25C_1v20, medium mirror at half width
     - 1.23
     - 7.85
     - 4.4
   * - tt_25C_1v20
     - 2.79
     - 2.77
     - 3.1
   * - ss_125C_1v14
     - 2.72
     - 3.76
     - 3.7
   * - ff_m40C_1v26
     - 3.05
     - 2.86
     - 4.0

The bench took 2.1 minutes of CPU time at tt before the change. The faulty copy was run at tt only.

After the search and cell changes of ``doc/failure_coarse_mismatch.rst``, the copy with the medium mirror at
half width was run again at all three corners. It printed a medium span of 1.29 steps at tt_25C_1v20, 1.34
at ss_125C_1v14 and 1.36 at ff_m40C_1v26, against the floor of 2, in 3.9, 3.2 and 4.1 minutes of CPU time.
The healthy circuit gave 2.81, 2.84 and 3.09 steps for the medium span and 2.64, 3.75 and 2.71 for the fine
span in the runs without mismatch of that note.

The bank readings now run from operating points of their own (``doc/failure_dco_bench_time.rst``).
