Calibration counts through a settling line
==========================================

Calibration took each coarse step as the difference of two counts of 256 reference cycles, c first and then
c + 1, and started the first count 8 cycles after the pass set its trim and tilt words. The bypass across
the bias filter's resistor makes the trim-leg gate line follow a trim step quickly but not at once: a residue
of the unit current is left that settles with a time constant of about 1 to 2 µs. The first count then sees
most of the tail and the second little of it, so the step carries the tail's difference.

With the working figure of a 0.5 % residue and 2 µs at ss with wcs passives, first-order arithmetic gives 7
counts at c_hi (900 MHz) and 4 counts at c_lo, where one count is 0.4 % of the step and one trim code about
2 %. The logic bench's DCO model was given that settling (``settle_kick``, ``settle_tau_s``) and a check of
every pass's step against the model. With the earlier counts, applied to a copy as the logic fault
``tests/faults/logic_cal_plain_window.patch``, the passes read up to 7.5 to 7.7 counts off at tt, ss and ff,
5.4 to 5.6 counts on average in the direction of the step before them, and the trim at ss ended on 20
against the bench's 18 (model, logic bench).

The fix counts c and c + 1 in eight slots of 64 cycles, c, c + 1, c + 1, c, c, c + 1, c + 1, c, with 8 uncounted
cycles after each coarse switch, and waits 256 cycles after the words change. Both codes see the same mean
time since the step, so a common tail cancels to first order. The residue left is 1.54 counts at c_hi for a
tail starting at the first count, and 0.12 counts after the 256-cycle wait. Each code is still counted for 256
cycles, so the steps, CFW, P_REF and the serial unit's products keep their scale. The same bench then read
every pass within 2.5 counts, 0.16 counts at most on average, which is the counts' own quantisation: a copy of
the model without the settling read within 2.5 counts as well. Calibration grew from about 7,000 to 10,496
reference cycles (209.9 µs) with a 256-cycle wait, and the logic's registers from 985 to 988 after synthesis in the stock flow.

The bias bench then read the tail on transistors (``doc/bias_settling.rst``): 256 cycles would leave 0.93 of a
count at c_hi at ss_m40C_1v14 in a plain window, so the wait became 320 cycles with a 9-bit counter, and
calibration 11,328 cycles (226.6 µs).
