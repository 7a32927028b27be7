Bias filter settling
====================

The trim legs' gate line pf is filtered by 1 MΩ and 40 pF (``spice/bias.sp``). Its bypass is closed through bias
settling and calibration and opens once as calibration ends. The bias bench (``benches/bias.sp``, read by
``model/bias_bench.py``) drives the bias cell's trim, bypass and enable from kit inverters fed by sources with
100 ps edges, and loads its unit line with the three banks at c_lo (code 3, tilt 8, medium 32, fine 64). A ring
stage's nmos stands in for the ring on ictl, and the banks' current there is the unit current. Each final value
is an operating point at the new word. All figures below are schematic runs without mismatch, from
``signoff sim CONFIG bias --corner CORNER --samples 0 --out /tmp/bias-bench/final_CORNER`` (``crossings/`` for
the crossings), about 2 minutes of CPU a corner. A count LSB is taken at 900 MHz over 256 reference cycles, so
half an LSB is a residue of 1.09e-4.

Trim steps through the closed bypass
------------------------------------
A trim step kicks pf through the switched legs' gate charge, and the unit current settles in 3 to 6 µs. At the
old wait of 8 cycles the worst step (32 to 0) leaves 45 to 57 LSB at every corner, and the search's 32 to 16 about
half that. The wait must be 221 cycles at ss (``ss_125C_1v14``, wcs) and 298 at the slow, cold crossing, so the
deck waits 320 cycles (6.4 µs). ``tests/test_bias_bench.py`` fails until CAL_SETTLE in ``rtl/cs_pkg.sv`` holds the same number.

====================  ============  ===============  ==========  ==========
corner                worst 1e-4    cycles to 0.5    at 8 (LSB)  at 320
====================  ============  ===============  ==========  ==========
tt_25C_1v20           4.10 µs       201              50.5        0.035
ss_125C_1v14          4.50 µs       221              44.8        0.063
ff_m40C_1v26          3.73 µs       183              57.0        0.036
ss_m40C_1v14          6.08 µs       298              48.6        0.368
ff_125C_1v14          3.23 µs       159              51.3        0.003
ss_125C_1v14_bcs      3.26 µs       160              51.6        0.015
ff_m40C_1v26_wcs      4.90 µs       241              49.4        0.118
====================  ============  ===============  ==========  ==========

The opening
-----------
With the bypass open the legs' gate leakage flows through 1 MΩ and lowers the unit current with the filter's
time constant. The shift grows with the legs that are on (15 + trim). The dco bench's trims are 21 at tt, 20 at
ss, 17 at ff (scratch runs of this branch), about 53 slow and cold and about 3 fast and hot.

====================  ==========  =========  ========  ========  ======
corner                trim 63     trim 53    trim 21   trim 3    τ (µs)
====================  ==========  =========  ========  ========  ======
tt_25C_1v20           −0.30 %     −0.27 %    −0.15 %   −0.08 %   40.8
ss_125C_1v14          −0.18 %     −0.17 %    −0.10 %   −0.06 %   50.4
ff_m40C_1v26          −0.41 %     −0.36 %    −0.20 %   −0.10 %   32.8
ss_m40C_1v14          −0.10 %     −0.09 %    −0.05 %   −0.03 %   49.3
ff_125C_1v14          −1.05 %     −0.97 %    −0.59 %   −0.32 %   33.4
ss_125C_1v14_bcs      −0.15 %     −0.15 %    −0.09 %   −0.06 %   34.1
ff_m40C_1v26_wcs      −0.45 %     −0.40 %    −0.22 %   −0.11 %   48.6
====================  ==========  =========  ========  ========  ======

A type-II loop tracks a frequency ramp a behind by a/ρ. The drift's ramp is largest at the opening, s·f/τ, so at
900 MHz in gear 2 (ρ = 5/4096, gain near 1) the phase error is about s·18/(ρ·τ·50 MHz), 0.049 UI for −0.5 % over
30 µs. The fine word moves s·f/0.1 MHz codes, 45 for 0.5 %, which the normaliser's transfers to the medium bank
take up. The lock detector's 0.1 UI then leaves 0.05 UI for the TDC's quantisation and the jitter (0.01 UI rms
estimated at 900 MHz). The rows bound the opening at trim 63 to 0.5 % and 30 µs at every corner, and the model
bench's drift run (``tb/tb_hop.sv``, ``+drift``) acquires 900 MHz under that drift from the run write. It reads the
largest PHE from the first lock over five time constants (row ``drift_phase``, at most the lock limit) and the
cycles out of FINE (row ``drift_fine``, none). The fast, hot crossing misses 0.5 % only at trims that such a die
never reaches; its own trim of about 3 gives −0.32 %. The circuit is unchanged, and so is the noise budget.

The model bench (``signoff sim signoff/catch_step.toml model --corner CORNER --samples 0``, extracted core) read
0.086, 0.091 and 0.146 UI at tt, ss and ff, always in FINE. Each run crossed one transfer, which moves the fine
word by 32 codes where a medium step is 28.7, 28.9 and 25.4 fine codes, a frequency step of −0.34, −0.30 and
−0.71 MHz. Before it the drift read 0.043, 0.061 and 0.049 UI (two or three TDC stages), and at ff the transfer
drops the locked flag for 56 cycles, so
``drift_phase`` stands in ``signoff/pending`` until the transfer follows the calibrated ratio. Tilt steps, mismatch
samples and the logic with the longer wait were not run here.
