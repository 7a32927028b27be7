Phase and TDC benches that passed faults or ran out of time
===========================================================

The phase bench (``benches/phase.sp`` with ``model/phase_bench.py``) sweeps the FREF phase through the TDC
front end, the first six taps, the retimer and the VPA, and counts slips. The TDC bench (``benches/tdc.sp``
with ``model/tdc_bench.py``) runs the whole chain for one reference period. Three failures of these benches
are kept here. All figures are from the schematic with the wire-load estimates.

A stuck tap passed the phase bench
----------------------------------
With tap 3 held low in the synthetic waveforms of ``tests/test_phase_bench.py``, the errors reached
0.456 UI, three points had no tap word that matched the simulated taps, and the bench still printed
``slips = 0``. A slip was judged only above 0.5 UI, and a point without a matching word was counted but
never judged. A slip is now an error above 0.1 UI, a point whose word matches no offset, a missing CKR or
a missing VPA sample. The stuck-tap case gives three slips.

The TDC bench printed bubbles that nothing judged
-------------------------------------------------
``benches/tdc.sp`` counted bubbles in the deck and printed the count, but no row reads it, so a bubbled word
passed. The deck now writes the sampled word with the CKV period and the stage delay, and
``model/tdc_bench.py`` judges it after the run. It counts as bubbles the fewest taps that must flip so that
every inner run lasts at least a quarter of a CKV period. The bench fails on any bubble, on a word with
fewer CKV edges than its span must hold, and on an inner run longer than three quarters of a period. A
level in the middle third of the swing fails it as undecided.

The phase sweep at ss ran past its time limit
---------------------------------------------
``doc/phase_domain.md`` records the earlier sweep at 19 CPU minutes at tt and past the 30-minute limit of a
deck at ss, during its 900 MHz half. Three things made it slow. It ran 16 points a frequency on a fixed
slot grid, where every slot kept a whole CKV period in reserve to place its FREF edge. Each of its three
operating points failed both kinds of gmin stepping before source stepping found the point (seen in the
run log at tt). The step was held at 20 ps at both frequencies, and most steps sat at that cap.

The sweep now runs 10 points a frequency, on both sides of the four crossings that decide the result.
Those are CKV's rising and falling edges at tap 0 and the two crossings of tap 4, where the retimer
changes its edge kind. The deck places them from delays measured in the calibration run for each edge
direction. The tap 4 delays are measured again on an edge that reaches tap 4 near the close of the
sampling pulse, because the chain runs slower while the pulse switches. At ss that edge took 150.6 ps
from tap 0 to tap 4 on a CKV rise against 141.3 ps for an early edge. An ss run placed from the early-edge
delays at ±10 ps left both tap 4 crossings at 450 MHz with no point on their far side, so the tap 4 points
now sit ±20 ps from the measured delay. At ff the falling edge reached tap 0 more than 8 ps before its
predicted place, so the falling-edge points sit ±20 ps out as well. Each pulse follows the last as soon as the delay line and the gate
allow, and waits only for the CKV rise that puts its sampling instant on its point. The operating point
goes straight to source stepping, and the step cap is a 55th of the CKV period. The cap still holds half
to two thirds of the steps.

``model/phase_bench.py`` takes one point for each sampling pulse and reads the buses 0.6 ns before the next
one. It prints ``missed_crossings`` and fails the bench when a crossing's first point is not on the side
before it or its last point not on the side after it, since such a sweep has not tested that crossing.

Tap 0 points on one side of the rising edge at two crossings
-------------------------------------------------------------
At ``ss_m40C_1v14`` and ``ff_125C_1v14`` (``doc/crossings.rst``) the judge refused the sweep although no
point slipped. The four points around CKV's rising edge at tap 0 sat at −12, −4, +4 and +12 ps from the
instant two stage delays before the close, and all four read the level before the edge at slow and cold
and after it at fast and hot. One calibration run at ``ff_125C_1v14`` with the tap 0 edge placed at that
instant measured the edge 1.9 ps from its predicted place against the close of the same pulse, so the
delays were right and the miss lies in where the tap 0 latch takes its sample.

The deck now finds that instant from the latch itself. Before the sweep it runs single pulses at 900 MHz
with the tap 0 edge at a trial delay from the predicted instant and reads ``q0`` 0.3 ns after the close.
Each run halves a span of −60 to +60 ps, and after five runs the rising-edge points sit at −16, −4, +4 and
+16 ps from the middle of the last 3.75 ps span. The deck prints that delay as ``shift0`` beside the
sweep's parameters. A ``q0`` that was not read stops the sweep, and the judge then fails the bench on the
missing files. The judge is unchanged, and its tests now also hold tap 0 rising-edge points that both lie
before or both after the edge, which it must refuse.

The delay came out at −13.1 ps at ``ff_125C_1v14`` and +20.6 ps at ``ss_m40C_1v14``, and the tap 0 points
straddled the rising edge at both frequencies at both crossings. The sweep at ``ff_125C_1v14`` was accepted
with 0 slips. At ``ss_m40C_1v14`` both points around tap 4's falling crossing at 450 MHz still read the level
before it, as they had before this change, so the judge refused that sweep. Those points are placed from the
chain delay and not from the select latch, and the same search on the select latch was not tried. The five
runs raised the deck's CPU time at ``ff_125C_1v14`` from 643 s to 802 s.

Tap 4 points on one side of the falling crossing when slow and cold
-------------------------------------------------------------------
After the tap 0 change, both points around tap 4's falling crossing at 450 MHz at ``ss_m40C_1v14`` still
read the level before it. They sat ±20 ps from the tap 0 to tap 4 delay measured on an edge near the close
at 900 MHz, and the select latch, which decides the retimer's edge kind, changes later than that delay says.
Three forms of the deck that place tap 4's points from ``sel`` were run on copies. None was adopted, because
none left the deck time to spare at ``ss_125C_1v14``.

The first form found every tap 4 crossing from ``sel`` the way the tap 0 crossing is found from ``q0``.
Single pulses at a trial delay read ``sel`` 0.3 ns after the close, for the rising crossing at 900 MHz and
for the falling crossing at 450 MHz and at 900 MHz, since the CKV high time moves it. Each search halved a
112 ps span four times around the calibration run's chain delay plus 8 ps, and the points sat ±10 ps from
its result. One pulse at ``ss_125C_1v14`` placed on the tap 0 crossing read ``q0`` at 0.26, 0.37 and
0.73 V with step caps of 10, 20 and 40 ps, so a latch resolves a sample near its crossing differently at
another cap, and the single pulses took the sweep's own cap, a 55th of the CKV period. With 17 single
pulses the deck ran past its 30 minutes at ``ss_125C_1v14`` and ``ss_m40C_1v14`` (1776 and 1775 s of CPU)
during its 900 MHz sweep. Both 450 MHz sweeps were complete and straddled every crossing.

The second form used 13 pulses (tap 0 halving a 60 ps span four times, each tap 4 crossing a 96 ps span
three times, points ±12 ps out). It decided the sweep at ``ss_m40C_1v14`` with 0 slips in 20 points, worst
error 0.0244 UI, retimer margin 158.9 ps and VPA margin 165.7 ps, in 1687 s of CPU and 28.7 minutes, and ran
past 30 minutes again at ``ss_125C_1v14`` (1767 s). Its searches found ``sel``'s rising crossing 18 and 6 ps
after the calibration delay, and the falling crossing 30 and 18 ps after it at both frequencies, at
``ss_m40C_1v14`` and ``ss_125C_1v14``.

The third form kept the earlier placement of the other crossings and searched only the falling crossing at
450 MHz, with three single pulses halving a 96 ps span and the points ±12 ps from the middle of the last
12 ps span. At the sign-off corners, on a machine with every core busy, it kept 0 slips with worst errors of
0.0156, 0.0265 and 0.0086 UI, retimer margins of 107.3, 157.4 and 87.2 ps and VPA margins of 123.0, 164.5 and
87.9 ps at tt, ss and ff, and took 1295, 1767 and 1156 s of CPU. The ss run ended 8 s inside the deck's
30 minutes, and it was not run at ``ss_m40C_1v14``. The committed deck took 1268 s at ss on a quieter
machine, and it was not run again beside the third form, so the share of the three pulses and the share of
the load were not separated. A search cheap enough to leave margin at ss is still open, and the committed
deck places tap 4's points from the chain delay as before.

Runs
----
Each figure comes from one ``signoff sim signoff/catch_step.toml BENCH --corner CORNER`` run on the
schematic, with CPU time from ``/usr/bin/time`` (user seconds, including the kit's model parsing) on a
shared machine. The tt and ss phase runs used the deck before the falling-edge points moved from ±8 ps
to ±20 ps, and the ff column is from the deck with ±20 ps.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_25C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - phase.slips (20 points)
     - 0
     - 0
     - 0
   * - phase.worst_error_ui
     - 0.0183
     - 0.0267
     - 0.0086
   * - phase.retimer_margin_ps
     - 107.3
     - 157.4
     - 91.0
   * - phase.vpa_margin_ps
     - 123.9
     - 164.5
     - 87.9
   * - phase.missed_crossings
     - 0
     - 0
     - 0
   * - phase CPU time
     - 848 s
     - 1167 s (21 min wall)
     - 876 s
   * - tdc.span_ps
     - 1890.9
     - 2662.8
     - 1428.3
   * - tdc.bubbles
     - 0
     - 0
     - 0
   * - tdc CPU time
     - 67 s
     - 75 s
     - 71 s

With the falling-edge points at ±8 ps, the ff run (838 s) decoded all 20 points within 0.0086 UI without a
slip, but both falling-edge points lay after the edge at both frequencies, so the post script failed it.

With the tap 0 points placed from the tap 0 latch, the phase bench was run again on the schematic, one
``signoff sim signoff/catch_step.toml phase --corner CORNER`` run per corner, with CPU time measured the
same way.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_25C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - phase.slips (20 points)
     - 0
     - 0
     - 0
   * - phase.worst_error_ui
     - 0.0156
     - 0.0265
     - 0.0086
   * - phase.retimer_margin_ps
     - 107.3
     - 157.4
     - 91.0
   * - phase.vpa_margin_ps
     - 123.9
     - 164.5
     - 87.9
   * - phase.missed_crossings
     - 0
     - 0
     - 0
   * - tap 0 delay found
     - −1.9 ps
     - +1.9 ps
     - −5.6 ps
   * - phase CPU time
     - 938 s
     - 1268 s (21 min wall)
     - 931 s
