Coarse step under mismatch at ff
================================

Failure
-------
In the first full sign-off run, three of the eight fixed-seed mismatch samples at ff_m40C_1v26 gave a
smallest coarse step under the 44 MHz floor of ``step_min``, the least being 40.9 MHz against 47.8 MHz
without mismatch (``benches/dco.sp`` as it then was, schematic).

What sets the spread
--------------------
The kit draws each transistor's threshold offset with a sigma of 2.2 mV µm for pmos and 3.9 mV µm for nmos
over the square root of its area, and its mobility factor with 0.33 % and 0.5 % µm. A coarse cell of 7 to
10.4 µm by 2 µm therefore moves by well under a millivolt. The operating point of the dco was solved for
seeds 1 to 8 at ff with trim 16, tilt 2 and coarse code 8, and each transistor's current was compared with
the run without mismatch (schematic):

.. list-table::
   :header-rows: 1

   * - group
     - current shift
     - seen by the steps as
   * - bias and iref diode (xmu)
     - −6.6 to +5.8 %
     - a unit current shift, taken out by the trim
   * - each coarse cell against its own gate line (iref or the tilt line)
     - −1.7 to +1.7 %, 0.7 % rms
     - an error of one step, up to about 0.9 MHz
   * - tilt line against the iref diode
     - −2.1 to +0.2 %
     - a shift of the upper steps, taken out by the tilt
   * - the ring's control mirror, starving source against its diode
     - −2.1 to +3.5 %
     - a gain shift of every code, taken out by the trim

No device moves a single step by more than about 2 %, so none of them explains a step 15 % short.

Cause
-----
The bench read every coarse code in a fresh run from an operating point. The ckv buffer inside the ring is
ac coupled through 96 fF with a bias time constant near 30 ns. At the start of a run its input sits about
0.3 V from where it settles while the ring oscillates, and that pulls the ring by about 1.4 % with a time
constant near 8 ns in frequency (tt, code 3, trim 19, tilt 9: 521.2 MHz 7 ns after the start, 513.6 MHz
after 50 ns). Each step was the difference of two such runs, and the trim and tilt searches read their steps
10 to 30 ns after a start. The reading error was of the same size as the mismatch effects above and larger,
and it changed from sample to sample with the trim and tilt that the search ended on.

Fix
---
``benches/dco.sp`` now sweeps all seventeen codes and the bank spans in one run, stopping the run at each
code change, so every step is read in steady operation after a step of one code. The trim and tilt searches
start each run with the ring node a3 and the buffer input at the mean levels that the previous run measured.
In a run at tt from the levels of a settled run the pull fell from 7.6 MHz to about 0.3 MHz after 7 ns, but the
searches still read early (see below). No transistor was resized, because no device was
found that moves a step by more than about 2 %.

Result
------
The new bench was run at ff_m40C_1v26 without mismatch and with seeds 1 to 5 (``signoff sim ... dco --corner
ff_m40C_1v26 --samples 8``, schematic). The runs with seeds 6 to 8 were stopped for lack of time. These runs
held the sweep for a further 20 ns after each set of span readings. That pause moved no step by more than
0.7 MHz against the same run without it, and the bench kept no such pause.

.. list-table::
   :header-rows: 1

   * - run
     - trim
     - tilt
     - least step (MHz)
     - largest step (MHz)
     - f_min (MHz)
     - f_max (MHz)
   * - no mismatch
     - 16
     - 3
     - 47.93
     - 55.86
     - 376.3
     - 1193.2
   * - seed 1
     - 17
     - 3
     - 48.25
     - 54.69
     - 378.5
     - 1199.7
   * - seed 2
     - 19
     - 3
     - 46.60
     - 56.09
     - 374.3
     - 1184.3
   * - seed 3
     - 14
     - 2
     - 47.34
     - 56.83
     - 373.8
     - 1189.7
   * - seed 4
     - 15
     - 3
     - 48.25
     - 56.04
     - 374.5
     - 1202.7
   * - seed 5
     - 16
     - 4
     - 48.33
     - 54.85
     - 379.5
     - 1198.7

Every sample now holds ``step_min`` at ff, with 2.6 MHz to spare at the least.

Step ceiling at ff
------------------
Three of the five samples above exceeded the 56 MHz ceiling of ``step_max``, by up to 0.83 MHz, and a later
run found four of eight, the largest at 56.76 MHz. In every one the largest step was the one from code 2 to
code 3, cell 2, which gave 55.9 MHz at ff already without mismatch, against 48.6 MHz at tt. The cells were
sized one by one at tt. A run at ff that held each code for 40 ns (trim 16, tilt 3, schematic) gave 53.95,
55.75, 48.41 and 51.37 MHz for cells 1 to 4, so the step of cell 2 is real and not a reading error. Per
micrometre of width, cells 1 and 2 gave about 7.5 MHz at ff and cells 3 to 5 about 6.2 MHz, so the ring's
gain per unit of current bends near 540 MHz at ff.

The searches also read their first window early, three periods after a code step that came six periods
after the start, with a start-up error of up to about 3 MHz at c_hi. Each search run now settles for 20 ns
and four periods before its first step, and each window, in the searches and in the sweep, starts four
periods after its step.

Cell 1 was narrowed from 7.22 to 7.08 µm and cell 2 from 7.50 to 7.20 µm, in ``spice/dco_coarse_dac.sp``
and ``layout/dco_coarse_dac.py``. Narrowing cell 2 by 4 % lowered its step at ff by only 1.8 %, to 54.6 MHz.
The drawn cell passes DRC with zero errors and matches its schematic in LVS (``signoff run
signoff/dco_core.toml --only drc,lvs``), and its area is unchanged.

``signoff sim signoff/catch_step.toml dco --corner ff_m40C_1v26 --samples 8`` on the schematic gave:

.. list-table::
   :header-rows: 1

   * - run
     - trim
     - tilt
     - least step (MHz)
     - largest step (MHz)
   * - no mismatch
     - 16
     - 3
     - 47.26
     - 54.56
   * - seed 1
     - 17
     - 2
     - 47.36
     - 53.37
   * - seed 2
     - 19
     - 3
     - 46.78
     - 54.52
   * - seed 3
     - 14
     - 3
     - 46.91
     - 55.33
   * - seed 4
     - 15
     - 1
     - 46.88
     - 54.82
   * - seed 5
     - 16
     - 4
     - 47.78
     - 53.24
   * - seed 6
     - 16
     - 2
     - 46.50
     - 55.75
   * - seed 7
     - 16
     - 3
     - 46.55
     - 54.58
   * - seed 8
     - 14
     - 3
     - 46.47
     - 54.31

Every sample holds 44 to 56 MHz at ff. The largest step is still that of cell 2 in every sample, and seed 6
leaves 0.25 MHz to the ceiling. Each run took about 4.7 minutes of CPU time.

The same command at the other two corners, with the same bench and sizes, gave:

.. list-table::
   :header-rows: 1

   * - corner
     - no mismatch, least and largest step (MHz)
     - least step over seeds 1 to 8 (MHz)
     - largest step over seeds 1 to 8 (MHz)
     - CPU time a run (minutes)
   * - tt_25C_1v20
     - 46.94, 50.55
     - 44.81 (seed 2, cell 3)
     - 50.98 (seed 3, cell 9)
     - 2.9
   * - ss_125C_1v14
     - 47.12, 49.55
     - 46.04 (seed 1, cell 6)
     - 51.33 (seed 5, cell 9)
     - 2.7

Every sample holds at every corner. The least step at tt is now the tighter margin, 0.81 MHz above the
floor, in cell 3, the one the trim sets.

Open
----
The searches still read the step at c_lo about 1.4 MHz above the sweep. At tt with trim 18 and tilt 8 the
first search run read 49.43 MHz for cell 3, the sweep 47.7 MHz, and a run that held each code for 40 ns
48.04 MHz. The same held run with the searches' step limit, a twentieth of the lowest period expected
(132 ps), read 49.47 MHz, because code 3 came out 1.8 MHz slow at that limit. The sweep runs at 40 ps.
The trim therefore ends about one code low, and the steps of the iref cells come out 2 to 3 % under the
target. A 40 ps limit in the searches would remove this, at a CPU cost not yet measured. The samples in
this note were run with the twentieth, so the bench keeps it until all three corners are rerun.

The steps read right after a set of bank readings, those of cells 3 and 6 in the range, also come out 1 to
2 MHz under their neighbours at every corner, and cell 3 sets the least step at tt. Whether the medium line
is still settling from medium 63 when the next code is read was not checked, and a pause at mid-scale after
the bank readings was not tried.
