Integrated jitter above its row
================================

The first control chain gave an integrated jitter of 97.7 ps rms at 900 MHz and tt, 10 kHz to 25 MHz, against the
15 ps of ``jitter``, and −72.5 dBc/Hz at 1 MHz for the free ring (model bench, schematic, an estimate).
``model/noise.py`` takes the ring's impulse sensitivity from charge kicks (``benches/isf.sp``) and the sources
from ``.noise`` at twelve bias points of the cycle (``benches/noise.sp``), at the preset words for 900 MHz. It
sums the slow part device by device, each with its signed transfer to the ring node.

Cause
-----
Every DAC cell mirrored the unit current, so the bias cell's beta multiplier moved the whole control current, its
four devices at −78 to −81 dBc/Hz each at 1 MHz. Adding the cycle's two halves in amplitude, as a slow control
current does, raised the estimate to 108.0 ps. Eight attempts with RC filters on the gate lines and longer mirror
devices came down to 28.4 ps at best, with the near-weak-inversion control mirror then setting the slow part.

The quiet chain
---------------
The ring is starved from its nmos side alone, and the banks sink from the common source of its nmos devices,
ictl, with no control mirror. The ring's devices and current are five times the first cut's (about 0.8 mA at 900
MHz and tt), which takes about 5 dB off every thermal term. Every bank cell is an nmos device whose gate sits on
one unit line, iref, a twelve-unit diode of about 0.6 mA fed by the binary trim legs, and whose current never
stops (``doc/failure_bank_carry.rst``). The legs' common gate pf is the one filtered node (1 Mohm of rppd, 40 pF
of cap_cmim), and a bypass across the resistor lets pf follow each trim step during start-up and calibration. The
budget, with shares from a scratch run of ``model/noise.py`` at tt on the schematic with the filter at 10 pF:

=====================================================  ===========  ==========================================
term                                                   budget (ps)  share of the free ring's L(1 MHz) (dBc/Hz)
=====================================================  ===========  ==========================================
ring white part, stage devices and bank cells          4.7          ``ring_white_1mhz_estimate_dbc``
slow part, trim legs, unit diode and filter            10.8         legs −102.8, diode −103.1, resistor −109.5
slow part, coarse, medium and fine cells, tilt line    in the 10.8  coarse −103.6, medium −114.7
slow part, flicker of the ring's stage devices         in the 10.8  −115.8
TDC and fine DAC quantisation                          1 to 3 each  printed by the model bench
=====================================================  ===========  ==========================================

On the extracted ring and coarse DAC, at the model bench's codes and loop gain for 900 MHz, the estimate gives
10.1, 14.8 and 9.9 ps at tt, ss and ff, and the free ring's L(1 MHz) −94.1, −90.2 and −94.0 dBc/Hz
(``model/noise.py`` on the netlists of the model bench's ``signoff sim`` run, all estimates). The largest shares
left are the flicker of the 21 fixed trim legs (−100.2 dBc/Hz) and of the unit diode (−100.9).
