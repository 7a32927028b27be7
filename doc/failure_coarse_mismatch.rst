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

Open
----
Three of the five samples exceed the 56 MHz ceiling of ``step_max``, by up to 0.83 MHz. In every one of
them the largest step is the one from code 2 to code 3, cell 2, which gives 55.9 MHz at ff already without
mismatch, while its neighbours give 53.8 and 48.2 MHz. At tt the same cell gives 48.6 MHz. The cells were
sized at tt, and at ff the lowest cells come out 10 to 15 % above the trimmed cell. This is the spread before
mismatch that the first run noted, and the mismatch adds about ±1 MHz to it. The samples at tt and ss were
not run with the new bench.

The searches still read their first window, three periods after a code step that comes six periods after the
start, with a start-up error of up to about 3 MHz at c_hi near 900 MHz. At ff without mismatch, tilt 3 read a
step of 49.8 MHz and tilt 4 one of 53.6 MHz, where one tilt code moves the step by about 1 MHz. The tilt can
therefore end two or three codes away from where the steady sweep would put it, which moves the upper steps
by up to about 3 MHz. A later step and a longer first window in the search runs would remove most of this.
