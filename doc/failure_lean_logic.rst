Lean loop logic
===============

The loop logic first routed at 32,046 instances without fill, 1,419 registers, 370,276 µm² of cells and an
estimated 10.87 mW at 50 MHz (``doc/flow.rst``), 5.62 mW of it in the clock tree and in a clock inverter beside
each register, because the stock CTS step cloned the root inversion of FREF next to every register. The PD, the
filter and the registers also multiplied every cycle by values that change only at a write, a gear shift or a
calibration step, and three serial dividers and two serial multipliers kept their own registers.

Every design below has one inversion of FREF (``cs_clock_root``, kept single by ``flow/root_clock.tcl``), the TDC
word decoded before its capture (17 flops in place of 80), one shared serial unit (``cs_serial``) for 1/P_ref,
1/P, the gains and calibration's duty, P_ref and step, and a clock gate for each register group written by the
bus, calibration or the serial unit. The first cut kept the fast path, in which the fine word follows the capture
in one cycle through gains prepared a cycle ahead. In the second the PD registers PHE and FE, and one multiplier
scales the registered error by the normaliser gain, so α and ρ, each a sum of at most two powers of two, take one
adder each. The third built the clock tree of ``sg13g2_buf_4`` and ``sg13g2_buf_8`` without dummy loads (0.87 mW
against 2.06 mW for ``sg13g2_buf_16`` with 72 dummies, scratch) on a core at 30 % utilisation.

==========  =========  ===========  ==========  =====================  ======================================
design      instances  cells (µm²)  power (mW)  setup / hold (ns)      flow run
==========  =========  ===========  ==========  =====================  ======================================
first cut   23,723     277,113      5.38        −0.559 (slow corner)   21.8 minutes on three cores, scratch
second cut  15,098     186,847      3.68        0.440 / −0.006 (fast)  11.6 minutes on two cores, scratch
third cut   15,494     186,226      2.48        0.451 / 0.158          10.5 minutes, CI run of commit ad10ed0
==========  =========  ===========  ==========  =====================  ======================================

Since the second cut, hold repair keeps a margin of 0.2 ns. The registered error raised the loop delay from 2 to
3 and cut the integral's from 3 to 1 (``rtl/cs_pkg.sv``), so the gears were chosen again (``model/gears.py``),
gear 2 at 1/16 + 1/64 and 1/1024 + 1/4096 for 0.971 MHz and 1.27 dB. With the old bandwidths the hop from 450 to
900 MHz took 1.122 µs against 0.72 µs (model bench at tt, scratch), because MEDIUM stopped within its limit and
FINE pulled in about 50 fine codes. MEDIUM now takes one more code while its error is three quarters of a medium
code or more. Gear 0 at 1/4 and 1/128 missed the agreement at ss at 22.2 % (loop bench, scratch), so gear 0 stays
at 3/16 and 1/128. Around the fitted oscillators (``tb/tb_hop.sv``, model) the hops up and down read 0.80 and
0.66 µs at tt, 0.54 and 0.70 µs at ss and 0.70 and 0.76 µs at ff, and ``tb/tb_loop.sv`` declares lock 21 cycles
after the FINE entry's run write.

The targets of 3 mW and 12 minutes of flow on three cores are met, and those of 10,000 routed instances and 700
registers are not. The register map alone holds 299 bits that the host writes, 43 % of the register target, and
calibration's counters and results with the serial unit another 40 %, so 700 would need a smaller register map or
calibration sharing the loop's registers. Both targets stay in ``signoff/pending``.
