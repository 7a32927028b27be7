Bias filter settling
====================

The trim legs' gate line pf is filtered by 1 MΩ and 40 pF, and its bypass is closed through bias settling and
calibration and opens once as calibration ends. The bias bench (``benches/bias.sp``, ``model/bias_bench.py``)
drives trim, bypass and enable through kit inverters from 100 ps edges and loads the unit line with the three
banks at c_lo. A ring stage's nmos stands in for the ring on ictl, whose current is the unit current, and each
final value is an operating point at the new word. Figures are schematic runs without mismatch, ``signoff sim
CONFIG bias --corner CORNER --samples 0 --out /tmp/bias-bench/final_CORNER``, about 2 minutes of CPU each. A
count LSB is 900 MHz over 256 reference cycles, so half an LSB is a residue of 1.09e-4. The corner's trim is
where the dco bench's search ended (scratch runs on the extracted core), and the bench opens the
bypass at trims 63, 53, 21 and 3.

============  =======  =============  ==============  ====  ====================  ===========  =====
corner        1e-4 at  0.5 LSB after  LSB at 8 / 320  trim  shift at 21, 53 or 3  shift at 63  τ
============  =======  =============  ==============  ====  ====================  ===========  =====
tt_25C_1v20   4.10 µs  201 cycles     50.5 / 0.035    21    −0.15 %               −0.30 %      41 µs
ss_125C_1v14  4.50 µs  221 cycles     44.8 / 0.063    20    −0.10 %               −0.18 %      50 µs
ff_m40C_1v26  3.73 µs  183 cycles     57.0 / 0.036    17    −0.20 %               −0.41 %      33 µs
ss_m40C_1v14  6.08 µs  298 cycles     48.6 / 0.368    53    −0.09 %               −0.10 %      49 µs
ff_125C_1v14  3.23 µs  159 cycles     51.3 / 0.003    3     −0.32 %               −1.05 %      33 µs
============  =======  =============  ==============  ====  ====================  ===========  =====

A trim step kicks pf through the switched legs' gate charge, and the worst step (32 to 0) settles in 3 to 6 µs.
At the logic's wait of 8 cycles it leaves 45 to 57 LSB, and the search's 32 to 16 about half that. The ss corner
needs 221 cycles and the slow, cold crossing 298, so the deck waits 320 (6.4 µs), and ``tests/test_bias_bench.py``
holds that equal to CAL_SETTLE in ``rtl/cs_pkg.sv``. The crossings with swapped passives gave
0.015 and 0.118 LSB at 320 cycles.

With the bypass open the legs' gate leakage flows through 1 MΩ and lowers the unit current with the filter's time
constant, in proportion to the legs that are on (15 + trim). A type-II loop tracks a ramp a behind by a/ρ. The
ramp is steepest at the opening, s·f/τ, so at 900 MHz in gear 2 (ρ = 5/4096) the phase error is about
s·18/(ρ·τ·50 MHz), 0.049 UI for −0.5 % over 30 µs. That leaves half the lock detector's 0.1 UI for the TDC
and the jitter (0.01 UI rms estimated), and the fine word's 45 codes are taken up by the normaliser's transfers.
The rows therefore hold the opening at trim 63 within 0.5 % and over 30 µs at every corner, and the model bench
acquires 900 MHz under that drift (``tb/tb_hop.sv``, ``+drift``) with its largest PHE from the first lock over
five time constants under the lock limit (``drift_phase``) and no cycle out of FINE (``drift_fine``). The fast,
hot crossing misses 0.5 % only at trims that such a die never reaches. The circuit and its noise are unchanged.

The model bench (``signoff sim signoff/catch_step.toml model --corner CORNER --samples 0``) read 0.086, 0.091 and
0.146 UI at tt, ss and ff, always in FINE. Before the one transfer that each run crossed, the drift read 0.043,
0.061 and 0.049 UI (two or three TDC stages). The transfer moved the fine word by 32 codes where a medium step is
28.7, 28.9 and 25.4 fine codes, a frequency step of −0.34, −0.30 and −0.71 MHz, and at ff it dropped the locked
flag for 56 cycles. With the transfer at the calibrated ratio the same bench read 0.043, 0.061 and 0.049 UI with
no unlocked cycle (``doc/failure_medium_transfer.rst``).
Tilt steps and mismatch samples were not run. The logic bench passed with the 320-cycle wait.
