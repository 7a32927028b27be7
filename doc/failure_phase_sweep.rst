Phase and TDC benches that passed faults or ran out of time
===========================================================

The phase bench (``benches/phase.sp``, ``model/phase_bench.py``) sweeps the FREF phase through the TDC front end,
the first six taps, the retimer and the VPA and counts slips, and the TDC bench (``benches/tdc.sp``,
``model/tdc_bench.py``) runs the whole chain for one reference period, both on the schematic with wire-load
estimates.

With tap 3 held low in synthetic waveforms (``tests/test_phase_bench.py``) the errors reached 0.456 UI and the
bench still printed ``slips = 0``, because a slip was judged only above 0.5 UI and a point without a matching
word was never judged. A slip is now an error above 0.1 UI, a point whose word matches no offset, or a missing
CKR or VPA sample. The TDC deck counted bubbles that no row read, and ``model/tdc_bench.py`` now fails on any
bubble, on fewer CKV edges than the span must hold and on an undecided level.

The sweep at ss ran past a deck's 30 minutes with 16 points a frequency on a fixed grid. It now runs 10 points a
frequency on both sides of the four crossings that decide it (CKV's rise and fall at tap 0 and the two crossings
of tap 4), placed from a calibration run's delays, with the step capped at a 55th of the CKV period, and
``missed_crossings`` fails a sweep that leaves a crossing without a point on each side.

At ss_m40C_1v14 and ff_125C_1v14 (``doc/crossings.rst``) the tap 0 rising-edge points, at −12 to +12 ps, all lay
on one side of the edge, because the tap 0 latch samples away from the predicted instant. The deck now halves a
span of −60 to +60 ps five times with single pulses read at ``q0`` and places the points at −16, −4, +4 and +16
ps from the result (``shift0``). At ss_m40C_1v14 both points around tap 4's falling crossing at 450 MHz still
read the level before it, so ``phase_slips`` is undecided there. Three forms that place tap 4's points from the
select latch ``sel`` were run on copies, and none left the deck time to spare at ss_125C_1v14:

====  ======================================  ==================================================================
form  search                                  result (CPU)
====  ======================================  ==================================================================
1     17 pulses, all tap 4 crossings, ±10 ps  past 30 minutes at ss_125C_1v14 and ss_m40C_1v14 (1776, 1775 s)
2     13 pulses, all tap 4 crossings, ±12 ps  0 slips in 20 points at ss_m40C_1v14 (1687 s, 28.7 minutes),
                                              past 30 minutes at ss_125C_1v14 (1767 s)
3     3 pulses, falling crossing at 450 MHz   0 slips at tt, ss and ff (1295, 1767, 1156 s), ss 8 s inside
                                              30 minutes, not run at ss_m40C_1v14
====  ======================================  ==================================================================

The committed deck places tap 4's points from the chain delay. One ``signoff sim signoff/catch_step.toml BENCH
--corner CORNER`` run a corner read 0 slips in 20 points, worst errors of 0.0156, 0.0265 and 0.0086 UI, retimer
margins of 107.3, 157.4 and 91.0 ps and VPA margins of 123.9, 164.5 and 87.9 ps at tt, ss and ff, in 938, 1268
and 931 s of CPU, and TDC spans of 1890.9, 2662.8 and 1428.3 ps with no bubble, in 67, 75 and 71 s.
