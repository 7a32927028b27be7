Lean loop logic
===============

The loop logic first went through the stock flow at 32,046 routed instances without fill, 1,419 registers on
370,276 µm² of cells, and an estimated 10.87 mW at 50 MHz, 5.62 mW of it in the clock tree and in a clock
inverter beside each register (``doc/flow.rst``, clean-clone CI run of commit 0640ba6: 377,950 µm² and
11.02 mW after CTRL's FINE hold bit). Its flow took 30 to 37 minutes of each CI run. Three choices set it:
the stock CTS step cloned the root inversion of FREF next to every register, the filter, the registers and the
PD multiplied every cycle by values that change only at a write, a gear shift or a calibration step, and three
serial dividers and two serial multipliers each kept their own registers.

First cut: the fast path kept
-----------------------------
The first cut kept the filter's structure, in which the fine word follows the capture in one cycle through
gains prepared a cycle ahead, and made the rest lean:

- one inversion of FREF (``cs_clock_root``), kept single through the stock CTS step by ``flow/root_clock.tcl``,
  which marks it do-not-touch before ``repair_clock_inverters`` runs;
- the TDC word decoded before its capture, so 17 flops hold the sample in place of 80;
- one shared serial unit (``cs_serial``, 24 bits, one bit a cycle) for 1/P_ref, 1/P after a P_REF write, the
  gains 512/step, and calibration's duty, P_ref and step at c_hi;
- the gain at a hop interpolated between the gains at the three calibrated codes, in the cycle after the
  write, and 1/P for the new FCW formed in that cycle on the normaliser's multiplier;
- the filter's per-gear products of 1/P and the duty formed on that multiplier in the first three FINE
  cycles, and the reference fraction's product kept as a running sum, set on the same multiplier at the
  realignment;
- a clock gate (``sg13g2_lgcp_1``) for each register written by the bus, calibration or the serial unit, and
  one for calibration, with asynchronous reset throughout;
- calibration's results written straight to their registers, and the bus taken on the falling edge of its
  own cycle without a copy.

Every logic test passed, but the flow's run on three cores (scratch, not committed) took 21.8 minutes, missed
setup by 0.559 ns at the slow corner, from 1/P through the multiplier that the filter borrows at FINE entry
into the coarse word, and gave 5.38 mW, 277,113 µm² of cells and 23,723 instances. The fast path's three
products, its running sum and the muxes that lend the one multiplier kept the filter at about a third of the
logic.

Second cut: the word follows the registered phase error
-------------------------------------------------------
The PD now forms φ_V, the exact PHE and FE in the cycle after the capture and registers them, and one
multiplier scales the registered PHE (in FINE) or FE (in COARSE and MEDIUM) by the normaliser gain. The fine
word is α times that product plus the integral, and the integral adds ρ times it on the same edge. α and ρ
are sums of at most two powers of two, so a gear applies them with one adder each, and no product waits on a
gear shift. The PD's second product, the filter's per-gear products, their FINE-entry sequence and the
reference fraction's product are gone. The loop delay grew from 2 to 3 and the integral's delay fell from 3 to
1 (``rtl/cs_pkg.sv``), so the gears were chosen again in the z-domain (``model/gears.py``): gear 2 at 1/16 +
1/64 and 1/1024 + 1/4096 gives 0.971 MHz and 1.27 dB at unit gain.

The flow's run on two cores (scratch) took 11.6 minutes, with 0.440 ns of setup slack, 3.68 mW, 186,847 µm²
and 15,098 instances, and missed hold by 6 ps at the fast corner, from ``fine[6]`` on the early word clock
into ``r_r[14]`` through the realignment's test of the words. Hold repair now keeps a margin of 0.2 ns.

Gears for the longer loop
-------------------------
With gear 0 and gear 1 chosen for the same bandwidths as before (3/16 and 1/128, 1/8 + 1/256 and 1/256 +
1/1024, poles within 0.95), the model bench at tt (``signoff sim ... model --corner tt_25C_1v20``, scratch)
gave a hop from 450 to 900 MHz of 1.122 µs against 0.72 µs before. MEDIUM had stopped on medium code 39,
within its 0.094 FCW limit, and FINE had to pull in about 50 fine codes, which gear 0's integral did slowly.
The hops of ``tb/tb_hop.sv`` around the fitted oscillators of the CI run of commit 0640ba6 were then run for a
grid of gear 0 and gear 1 pairs, each with the FINE entry of ``tb/tb_loop.sv``, whose lock must be declared
within 24 cycles of the run write.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 20 20

   * - gear 0 / gear 1 (α, ρ in 2^-12)
     - FINE entry lock (cycles)
     - 9 to 18 / 18 to 9, tt (µs)
     - ss (µs)
     - ff (µs)
   * - before, at loop delay 2 (1056, 64 / 640, 24)
     - 20
     - 0.72 / 0.68
     - 1.16 / 1.06
     - 0.72 / 0.70
   * - 768, 32 / 528, 20
     - 21
     - 1.12 / 0.66
     - 0.46 / 0.70
     - 0.70 / 0.68
   * - 1152, 64 / 512, 24
     - 27, over the budget
     - 0.90 / 0.64
     - 0.46 / 0.66
     - 0.82 / 0.66
   * - 1024, 32 / 528, 20
     - 19
     - 0.92 / 0.66
     - 0.46 / 0.66
     - 0.82 / 0.66

The hops move in steps of a medium code's pull-in, so each figure depends on where MEDIUM stops. Holding the
fine word in the cycle that lends the multiplier, which before wrote a word from the borrowed product for one
cycle ahead of the hop, moved the DCO's phase at the hop by a fraction of a UI, and with gear 0 at 1/4 and
1/128 the hop from 900 to 450 MHz at tt went from 0.66 to 0.90 µs. MEDIUM now takes one more code while its
error is within its limit but three quarters of a medium code or more, so FINE starts within one medium code
whatever the phase at the hop.

The transistor loop of the loop bench at ss (``signoff sim ... loop --corner ss_125C_1v14``, scratch) with
gear 0 at 1/4 and 1/128 locked, with a reference spur of −45.4 dBc, but its fine word answered the medium
step 22.2 % away from the models' answer, against 20 %: at the fifth cycle after the step the transistors
read −20 codes and the models −12, a difference in one sample's phase error that α scales. With MEDIUM's
last code the hops no longer need gear 0's larger α, so gear 0 is back at 3/16 and 1/128, with every pole
within 0.95. Its hops read 0.80 / 0.66 µs at tt, 0.54 / 0.70 µs at ss and 0.70 / 0.76 µs at ff, the table
pairs 0.54 to 0.98 µs, and the FINE entry of ``tb/tb_loop.sv`` declares lock 21 cycles after the run write,
on the same fits.

Third cut: the clock tree and the core
--------------------------------------
With gear 0 at 1/4 and 1/128, a hold margin of 0.2 ns and the serial unit behind its own clock gate, the
flow's run on two cores of a busy machine (scratch) took 16.2 minutes, with 0.326 and 0.159 ns of setup and
hold slack, 15,492 instances and 3.86 mW, 2.06 mW of it in the clock tree. The tree was built of 339
``sg13g2_buf_16`` and 72 dummy loads. Built of ``sg13g2_buf_4`` and ``sg13g2_buf_8`` without dummy loads, it
took 0.87 mW, and the logic 2.46 mW, with 0.453 and 0.072 ns of slack (three cores, 12.2 minutes on a busy
machine, 8.2 of them in detailed routing). A core at 30 % utilisation in place of 40 % brought detailed
routing down to 6.9 minutes and the flow to 11.0, with 2.44 mW, 0.481 and 0.142 ns of slack and 15,265
instances. With gear 0 at 3/16 and 1/128 and MEDIUM's last code, the CI run of commit ad10ed0 gave 2.48 mW,
0.451 and 0.158 ns of slack, 15,494 instances and 186,226 µm² of cells, in 10.5 minutes of the flow bench
(``doc/flow.rst``).

What is left over the targets
-----------------------------
The targets for the lean logic were at most 10,000 routed instances, 700 registers, 3 mW and 12 minutes of
flow on three cores. Power and flow time are met. The registers follow from what the logic must hold:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - part
     - registers
   * - register map, bits the host writes (CTRL, FCW, gear pin, offset, P_REF, COARSE_STEP, CFW, C_MID, TRIM,
       TILT, DUTY, PRESET, both limits, HOLD, the three STEP registers)
     - 299
   * - 1/P_ref, 1/P, the gain and the gains at c_lo, c_mid and c_hi, the preset code, flags
     - about 130
   * - PD: decoded sample, VPA count, R_R, φ_V of the last sample, PHE, FE
     - 118
   * - filter: integral and applied gear
     - 38
   * - controller and normaliser
     - 113
   * - calibration, sequencer and the serial unit
     - 284
   * - output registers of bias, trim, tilt and the VPA reset
     - 13

The register map alone takes 43 % of the target, and calibration's counters and results with the serial unit
another 40 %, so 700 would need a smaller register map or calibration sharing the loop's registers. In the
generic synthesis of ``doc/flow.rst`` the instances come from the registers and the register map's decode and
readback with the serial unit (``cs_regs``, 3,668 cells), the PD with its edge search, its product and its
24-bit phase arithmetic (2,519), the normaliser with the loop's other product (2,001), the filter (1,647),
the controller (1,362) and calibration (1,421). The flow adds 821 buffers for the Liberty fanout limit of 8,
213 on the ports and the clock tree. Each of
the three designs above is recorded with its figures, and both targets stay in ``signoff/pending`` with the
last design's figures.
