Crossings
=========

The three sign-off corners pair slow transistors with a hot die, low supply and worst-case passives, and fast
transistors with a cold die, high supply and best-case passives. The specification's ranges (1.2 V ±5 %,
−40 to 125 °C, every process and passive corner of the kit) also allow other combinations, so the shortest
bench of each block is run once at four crossings of them, outside CI.

.. list-table::
   :header-rows: 1

   * - crossing
     - transistors
     - supply (V)
     - temperature (°C)
     - res, cap, hbt
   * - ``ss_m40C_1v14``, slow and cold
     - ss
     - 1.14
     - −40
     - wcs
   * - ``ff_125C_1v14``, fast and hot at low supply
     - ff
     - 1.14
     - 125
     - bcs
   * - ``ss_125C_1v14_bcs``, passives against transistors
     - ss
     - 1.14
     - 125
     - bcs
   * - ``ff_m40C_1v26_wcs``, passives against transistors
     - ff
     - 1.26
     - −40
     - wcs

The first two crossings keep the passives of their transistors' sign-off corner. The last two take the
supply and temperature of that corner and swap its passives.

Running
-------

``make crossings`` runs each bench once at each crossing, one run at a time, and prints a table of every
figure against its limit. It exits non-zero when a run fails, when a figure is missing or unreadable, and when
a figure misses its limit. ``python3 crossings/run.py --report`` prints the table again from the logs in
``build/crossings/logs`` without running anything, and ``--corner`` and ``--bench`` narrow either form.

The crossings are ``[[corner]]`` entries in ``crossings/corners.toml``. ``crossings/catch_step.toml`` and
``crossings/dco_core.toml`` include the sign-off configuration of the same name, which includes its locked
limits, and add those corners, so the limits, benches and cells are exactly the sign-off ones. The Makefile's
``signoff`` target reads only ``signoff/*.toml`` and never picks these configurations up. Each run is
one ``signoff sim`` of one bench at one crossing, for example::

   signoff sim crossings/catch_step.toml dco --corner ff_125C_1v14 --samples 0 --out build/crossings/runs/ff_125C_1v14-dco
   signoff sim crossings/dco_core.toml ring --corner ff_125C_1v14 --out build/crossings/runs/ff_125C_1v14-ring

signoff's ``--at`` sets the supply and temperature on a sign-off corner but no passive corner, so it cannot
give the passive crossings, and the corners file serves all four. ``--at`` was not tried here.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - configuration
     - source
   * - ring with its coarse, medium and fine DACs and the bias
     - ``dco`` (``benches/dco.sp``, ``--samples 0``)
     - ``crossings/catch_step.toml``
     - schematic
   * - TDC
     - ``tdc`` (``benches/tdc.sp`` with ``model/tdc_bench.py``)
     - ``crossings/catch_step.toml``
     - schematic
   * - output buffer and tile stub
     - ``outbuf`` (``benches/outbuf.sp``)
     - ``crossings/catch_step.toml``
     - schematic
   * - drawn ring
     - ``ring`` (``benches/ring.sp``)
     - ``crossings/dco_core.toml``
     - extracted
   * - drawn coarse DAC
     - ``coarse_dac`` (``benches/coarse_dac.sp``)
     - ``crossings/dco_core.toml``
     - extracted
   * - retimer and VPA, with the TDC front end
     - ``phase`` (``benches/phase.sp`` with ``model/phase_bench.py``)
     - ``crossings/catch_step.toml``
     - schematic

A row is judged by signoff on its own figure and limit. ``--samples 0`` leaves out the two coarse-step rows,
whose limits hold on eight mismatch samples, so the script judges the nominal ``step_min_mhz`` and
``step_max_mhz`` of the same run against those limits. It reads them from the deck's own log, because
signoff shortens the dco bench's summary line before them. The duty at the stub end is judged against the
plan's 45 to 55 % and the TDC word's bubbles against the tdc bench's own zero, and neither of these is a
locked row. No file under ``signoff/``, ``spice/`` or ``benches/`` was changed for these runs.

Results
-------

The figures come from one ``make crossings`` run of the blocks as committed, one run at a time. The table
was printed again by ``python3 crossings/run.py --report`` from that run's logs, after the reader of
signoff's summary line had been corrected for the dco bench, whose line signoff shortens. "Schematic" is
the transistor netlists in ``spice/`` with their wire-load estimates, and "extracted" the drawn cells with
their extracted capacitance. A missed figure is marked, and a missing one gives the reason, which the notes
below explain. The whole run took 79 minutes. The outbuf and ring runs at ``ff_125C_1v14`` were made once
more with the corrected script and gave the same figures.

.. list-table::
   :header-rows: 1

   * - row
     - bench, source
     - limit
     - ``ss_m40C_1v14``
     - ``ff_125C_1v14``
     - ``ss_125C_1v14_bcs``
     - ``ff_m40C_1v26_wcs``
   * - range_low
     - dco, schematic
     - at most 450
     - missing, bench stopped
     - 458.7 MHz, missed
     - 361.6 MHz
     - 362.8 MHz
   * - range_high
     - dco, schematic
     - at least 900
     - missing, bench stopped
     - 1254 MHz
     - 1143 MHz
     - 1161 MHz
   * - overlap_medium
     - dco, schematic
     - at least 2
     - missing, bench stopped
     - 3.144 steps
     - 2.616 steps
     - 3.066 steps
   * - overlap_fine
     - dco, schematic
     - at least 2
     - missing, bench stopped
     - 4.456 steps
     - 3.683 steps
     - 3.633 steps
   * - step_min, nominal
     - dco, schematic
     - at least 44
     - missing, bench stopped
     - 46.13 MHz
     - 47.35 MHz
     - 48.32 MHz
   * - step_max, nominal
     - dco, schematic
     - at most 56
     - missing, bench stopped
     - 58.61 MHz, missed
     - 50.03 MHz
     - 53.5 MHz
   * - tdc_span
     - tdc, schematic
     - at least 1111
     - 2582 ps
     - 1711 ps
     - 2663 ps
     - 1419 ps
   * - tdc_bubbles, bench
     - tdc, schematic
     - at most 0
     - 0 bubbles
     - 0 bubbles
     - 0 bubbles
     - 0 bubbles
   * - outbuf_duty_450, plan
     - outbuf, schematic
     - 45 to 55
     - 49.89 %
     - 49.99 %
     - 49.84 %
     - 49.98 %
   * - outbuf_duty_900, plan
     - outbuf, schematic
     - 45 to 55
     - 49.7 %
     - 49.97 %
     - 49.6 %
     - 49.96 %
   * - ring_unstarved
     - ring, extracted
     - at least 2700
     - 2989 MHz
     - 4496 MHz
     - 2902 MHz
     - 5751 MHz
   * - coarse_settle
     - coarse_dac, extracted
     - at most 80
     - 46 ns
     - 38 ns
     - 32 ns
     - 42 ns
   * - phase_slips
     - phase, schematic
     - at most 0
     - missing, sweep refused
     - 0 slips
     - 0 slips
     - 0 slips

Every row held at both passive crossings. The ring, the coarse DAC, the TDC and the output buffer held at all
four. The dco bench missed two of its limits when fast and hot, stopped when slow and cold, and the phase
sweep was refused at slow and cold. The phase row at ``ss_m40C_1v14`` and ``ff_125C_1v14`` comes from a later
run of the phase bench alone, after its tap 0 points were moved (see the note below). Across the crossings the TDC span fell to 1419 ps at
``ff_m40C_1v26_wcs`` against 1428 ps at the ff sign-off corner, and the phase sweep's retimer margin fell to
79.8 ps there, its least of the four.

CPU time of each run in seconds, one thread, including signoff's own work:

.. list-table::
   :header-rows: 1

   * - bench
     - ``ss_m40C_1v14``
     - ``ff_125C_1v14``
     - ``ss_125C_1v14_bcs``
     - ``ff_m40C_1v26_wcs``
   * - dco
     - 224
     - 127
     - 168
     - 177
   * - tdc
     - 58
     - 58
     - 66
     - 60
   * - outbuf
     - 22
     - 19
     - 21
     - 20
   * - ring
     - 6
     - 6
     - 6
     - 7
   * - coarse_dac
     - 157
     - 153
     - 152
     - 166
   * - phase
     - 1004, later 1062
     - 643, later 802
     - 778
     - 605

Failures
--------

Trim on its lower rail when fast and hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ff_125C_1v14`` the dco bench's trim search ended at trim 0, its lower rail, with the step at c_lo still
at 53.7 MHz against the 50 MHz target, and the tilt search ended at 1. Code 0 then ran at 458.7 MHz against
the 450 MHz of ``range_low``, and the first coarse cell (code 0 to 1) stepped 58.6 MHz against the 56 MHz of
``step_max``, before any mismatch. The calibration in the logic would end this start with ``cal_fail``,
because its trim sits on a rail with the step more than 2 % off.

The bias is the likely cause, although no run isolated it. The beta multiplier's current goes as one over
the mobility and the square of the rppd resistance, so it rises as the die heats and again with bcs
resistors, while the trim spans only 21 to 84 units (half to twice the nominal unit current). The sign-off corners never put fast transistors, a
hot die and bcs resistors together, and this crossing needs about 19.5 units.

The slow and cold crossing needs more than the top of the trim (below), so the trim's span must widen at both
ends rather than move. The fix would add a seventh trim bit of 64 units and lower the fixed part
(``xmt`` in ``spice/bias.sp``) from 21 to 16 units, so the trim spans 16 to 143 units in steps of one unit,
and this crossing sits near trim 3. The calibration's trim word, its rails and the TRIM register would
grow to seven bits with it. A bias current that varies less with temperature would be the other way.

Trim search stopped when slow and cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ``ss_m40C_1v14`` the dco bench stopped in the first pass of its trim search and printed no figures. At
the search's first trim (18) the ring ran at 266.7 MHz at code 3 and 293.4 MHz at code 4, a step of
26.7 MHz. The pass expects at least 0.75 of the 510 MHz that its fixed start assumes (382.5 MHz), and its
fourth edge came after the window, so the check failed. The trim then stayed at 0, no coarse code reached
900 MHz, and the bench reported three failed checks. Every row of the dco bench is missing at this crossing.

The ring is slow here for the same reason as above, turned round: the bias current falls at −40 °C with the
mobility's rise, and wcs resistors lower it further.

To see past the stop, a copy of ``benches/dco.sp`` was run once at this crossing with only the search's
start changed (first trial at trim 52, and 267 MHz expected at trim 18). The copy lives in ``build/`` and is
not committed, and its figures are a diagnosis, not a row's result. A configuration beside it includes
``crossings/catch_step.toml`` and adds the copy as the bench ``dco_cold``::

   signoff sim build/crossings-diag/catch_step.toml dco_cold --corner ss_m40C_1v14 --out build/crossings-diag/run

Its search ended with both trims on their upper rails (trim 63, tilt 15) and the step at c_lo at 48.0 MHz,
so the calibration would raise ``cal_fail`` here too. The range held (314.8 to 967.5 MHz, medium span 3.51
and fine span 3.76 steps), but the upper codes compress. The step falls from 48 MHz between codes 7 and 8
to 24 MHz between codes 15 and 16, and the least step within 450 to 900 MHz was 27.9 MHz against the
44 MHz of ``step_min``. So at slow and cold the trim lacks range, and the tilt
at its rail cannot hold the upper cells. That run does not show which device loses its headroom as the
current grows, and the control mirror and the coarse cells at 1.14 V and −40 °C are the first to check.

The bench's first pass now allows a ring at 0.45 of the start's guess instead of 0.75, so its window and floor
hold a ring down to about 230 MHz at trim 18. The committed dco bench was then run at this crossing
(``signoff sim crossings/catch_step.toml dco --corner ss_m40C_1v14 --samples 0``, schematic). Its search
measured 28.5 MHz at trim 18, walked through trims 47 and 59 to 63 and ended on both upper rails (trim 63,
tilt 15), with the step at c_lo 47.4 MHz. The range held (314.7 to 967.9 MHz, medium span 3.49 and fine span
3.73 steps), and the least step within 450 to 900 MHz was 27.7 MHz, as in the diagnosis copy. At tt the first
pass with the lower floor gave the same trim and tilt as before it (18 and 7). The design still needs the
wider trim above and a fix for the compression of the upper codes, which are listed.

Phase sweep points on one side of a crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the ``make crossings`` run the phase bench's judge (``model/phase_bench.py``) refused the sweep at
``ss_m40C_1v14`` and ``ff_125C_1v14``, although it counted no slip in 20 points at either crossing (worst
error 0.026 UI and 0.014 UI). The four points around CKV's rising edge at tap 0 all read the level on one side
of it, at both frequencies: all before the edge at slow and cold, all after it at fast and hot. At slow and
cold both points around tap 4's falling crossing at 450 MHz also read the level before it. Those crossings
decide the result, so the judge fails a sweep that does not straddle them.

The deck had placed the tap 0 points at −12, −4, +4 and +12 ps from the instant two stage delays before the
close, and the tap 0 latch samples away from that instant by more than 12 ps at these two crossings. The deck
now finds the instant from the latch in single-pulse runs before the sweep and places the points at −16, −4,
+4 and +16 ps from it (``doc/failure_phase_sweep.rst``). The judge was not changed. The phase bench was then
run again at both crossings, one ``signoff sim crossings/catch_step.toml phase --corner CORNER`` each.

At ``ff_125C_1v14`` the sweep straddled every crossing and held, with 0 slips in 20 points, worst error
0.0143 UI, retimer margin 110.4 ps and VPA margin 110.9 ps. The tap 0 delay came out at −13.1 ps.

At ``ss_m40C_1v14`` the tap 0 points now straddle the rising edge at both frequencies, with the delay at
+20.6 ps, and no point slipped (worst error 0.0244 UI, retimer margin 150.7 ps, VPA margin 165.7 ps). Both
points around tap 4's falling crossing at 450 MHz still read the level before it, so the judge refused the
sweep again and ``phase_slips`` stays missing there. Those points sit ±20 ps from the delay measured on an
edge near the close at 900 MHz. Placing them from the select latch the way the tap 0 points are now placed
from the tap 0 latch is the next step, and it was not run here. The passive crossings were not run again
with the new placement.

Three forms of the deck that place tap 4's points from the select latch were run on copies
(``doc/failure_phase_sweep.rst``). One that searched every tap 4 crossing with 13 single pulses straddled every
crossing at ``ss_m40C_1v14`` with 0 slips in 20 points, in 1687 s of CPU and 28.7 minutes on a loaded
machine, and found ``sel``'s falling crossing at 450 MHz 30 ps after the calibration run's chain delay plus
8 ps. It ran past the deck's 30 minutes at ``ss_125C_1v14``, and so did the other forms or they came within
seconds of it, so the committed deck is unchanged and ``phase_slips`` at ``ss_m40C_1v14`` stays listed.

The quiet chain and the trim span
--------------------------------

After the DCO's control chain was redesigned, the dco bench alone was run again at both temperature crossings on
the extracted ring and coarse DAC, without mismatch. At slow and cold the trim ended inside its span (48 of 63,
steps 49.6 to 51.3 MHz), where the first chain had compressed the top codes to 24 MHz with its trim on the upper
rail. At fast and hot it ended on its lower rail (trim 0 of a span of 21 to 84 units), and the lowest cells
stepped 54 to 56.6 MHz, over step_max's 56 MHz.

The trim's span was then moved down, since neither end needed the old width: fast and hot needs about 18 unit
currents and slow and cold about 68. ``spice/bias.sp`` now has 15 fixed leg units and the same 63 switched
ones, so the trim spans 15 to 78 units of 1/42 of the nominal unit current. The margins then come out about
equal in ratio at both ends (18 against 15, 78 against 68). The calibration's six-bit word, its search and its
registers did not change. The dco bench's trim search predicts c_lo's frequency from ``15 + trim`` to the
power 0.75, which the crossing runs gave as 0.73 to 0.78.

All four crossings were run again with the committed bench (``python3 crossings/run.py --bench dco``, one run
at a time, schematic bias and banks, extracted ring and coarse DAC, no mismatch). Every row held.

.. list-table::
   :header-rows: 1

   * - crossing
     - trim, tilt
     - code 0 / code 16 (MHz)
     - coarse steps, 450 to 900 MHz (MHz)
     - medium / fine span (steps)
     - CPU (s)
   * - ``ss_m40C_1v14``
     - 53, 12
     - 294.5 / 1090.8
     - 48.97 to 49.94
     - 2.44 / 5.38
     - 202
   * - ``ff_125C_1v14``
     - 3, 12
     - 355.5 / 1151.3
     - 48.75 to 50.45
     - 3.04 / 4.72
     - 158
   * - ``ss_125C_1v14_bcs``
     - 13, 12
     - 340.7 / 1140.2
     - 49.36 to 50.18
     - 3.20 / 4.15
     - 155
   * - ``ff_m40C_1v26_wcs``
     - 26, 11
     - 319.3 / 1119.2
     - 49.58 to 50.11
     - 2.99 / 4.99
     - 160

At the sign-off corners the same bench (``signoff sim signoff/catch_step.toml dco --samples 0``) ended at trim 21
and tilt 11 at tt, 20 and 12 at ss and 17 and 11 at ff, with every nominal step between 49.1 and 50.1 MHz. Of the
other benches of the crossing run only the coarse DAC's includes the bias cell (at trim 32, tilt 8), and the
ring, TDC, output buffer and phase benches were not run again.

The coarse DAC bench was run again at the four crossings (``python3 crossings/run.py --bench coarse_dac``,
extracted). It gave no figure at ``ss_m40C_1v14`` and ``ff_m40C_1v26_wcs``, where the last window (five rising
edges of a3 after 187 ns, in a run that ends at 195 ns) found only four, and it read 84 ns, the whole window, at
``ss_125C_1v14_bcs``. At ``ff_125C_1v14`` it read 4 ns. Copies of the three run decks with the trim set to the
crossing's own code (53, 26 and 13) failed the same measure at all three.

The coarse DAC bench, second form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A copy of the ``ss_125C_1v14_bcs`` run deck that wrote iout and a3 and printed every window showed that the
84 ns was the bench's and not the DAC's. The two-period averages at code 15 alternated between 1107.5 and
1110.1 µA from one 2 ns window to the next, a spread of 2.6 µA against a band of 2.5 µA (4 % of a 62 µA unit
step), while the same periods integrated from the written points (trapezoids, ends interpolated at the a3
crossings) gave 1106.2 µA within 0.1 µA in each of seven periods. ``meas avg`` snaps the ends of its window to
time points, and one 20 ps step of the 0.3 mA peak-to-peak ripple that the ring's edges put on iout moves a
1.4 ns average by a few µA. A three-line deck with a 1 GHz sine read 0.9972 for a mean of 1 with ``meas avg``
and 1.0000 from the running integral.

``benches/coarse_dac.sp`` now forms every average from the running integral of iout, ``integ(i(vmeas))``, read
with ``find ... at=`` at the two a3 edges. The run ends at 215 ns and the final low window starts at 195 ns,
after the last settling window. The start window now begins at 6 ns: from 9 ns, two periods of the slow cold ring
ran past the code step at 15 ns and read 0.45 of a unit step high at ``ss_m40C_1v14`` (a written run showed
iout steady within 1 µA from 5 ns). Each edge is cleared before it is measured, since a failed ``meas`` keeps its
previous value, and a window without its edges, or a start or high window that runs past the code step, leaves
the bench without figures; a copy ending at 188.5 ns printed ``Error: 1 windows lack their ring edges`` and no
figures.

Runs of the committed deck, extracted ring and coarse DAC (``python3 crossings/run.py --bench coarse_dac
--corner C`` at each crossing, ``signoff sim signoff/dco_core.toml coarse_dac --corner C`` at the sign-off
corners, one thread a run):

.. list-table::
   :header-rows: 1

   * - corner
     - unit step (µA)
     - settle up / down (ns)
     - return to the start (% of a step)
     - CPU (s)
   * - ``ss_m40C_1v14``
     - 30.94
     - 4 / 2
     - −0.01
     - 35
   * - ``ff_125C_1v14``
     - 75.84
     - 4 / 2
     - −0.17
     - 39
   * - ``ss_125C_1v14_bcs``
     - 61.89
     - 4 / 2
     - −0.19
     - 38
   * - ``ff_m40C_1v26_wcs``
     - 44.16
     - 4 / 2
     - 0.01
     - 38
   * - ``tt_25C_1v20``
     - 50.89
     - 4 / 2
     - −0.11
     -
   * - ``ss_125C_1v14``
     - 53.17
     - 6 / 2
     - −0.08
     -
   * - ``ff_m40C_1v26``
     - 53.06
     - 4 / 2
     - 0.07
     -

``coarse_settle`` (at most 80 ns) holds at every crossing and corner. The ss sign-off corner reads 6 ns where the
old deck read 4 ns in CI; the clean-clone CI run of commit 24d701c read 4, 6 and 4 ns at tt, ss and ff. The dco, outbuf and tdc benches still take ``meas avg`` over two to four periods, for
the ring's power and the levels that seed the next run in ``benches/dco.sp`` and for the supply power in the
other two; their end error was not measured.
