Design failures
===============

Failures met while the blocks and benches were built, each with its cause and fix. Figures name their run. Longer
failures have their own notes: the bank span readings of the dco bench (``doc/failure_bank_span_reading.rst``)
and its run time and step count (``doc/failure_dco_bench_time.rst``),
the coarse step under mismatch (``doc/failure_coarse_mismatch.rst``), the transistor loop at ss and ff and the
agreement (``doc/failure_loop_corners.rst``), the transistor run's start in lock (``doc/failure_loop_start.rst``),
the jitter estimate and the quiet chain
(``doc/failure_jitter.rst``), the bank carries (``doc/failure_bank_carry.rst``), the phase and TDC benches
(``doc/failure_phase_sweep.rst``), the cosimulation at ff (``doc/failure_cosim_ff.rst``), the lean logic
(``doc/failure_lean_logic.rst``), the calibration counts through the settling bias line
(``doc/failure_cal_settling.rst``), the medium transfer's ratio (``doc/failure_medium_transfer.rst``), the crossings (``doc/crossings.rst``) and the flow (``doc/flow.rst``).

Output buffer supply resonance
------------------------------
With one undamped 3.75 pF cap_cmim on VDDD, the 1 nH package lead rang near 2.6 GHz. At 650 MHz and tt the supply
rippled by 223 mV peak to peak and the duty at the stub end fell to 49.0 % (``benches/outbuf.sp``, schematic).
Doubling the capacitor only moved the resonance to twice 900 MHz. The cause is an LC of Q near 30 that some
harmonic of 450 to 900 MHz always hits. A 15 pF branch in series with about 10 Ω of rppd damps it, and the ripple
is now about 29 mV from 450 to 900 MHz at tt. The IP's own decoupling of both supplies in
``spice/catch_step_analog.sp`` uses the same damped branch.

Loop logic fourteen times the drawn core
----------------------------------------
The logic routed at 32,046 instances and drew 10.87 mW, most of it in a clock inverter beside each register and
in products of values that change only at a write or a gear shift. Three designs of a lean logic and their
figures are in ``doc/failure_lean_logic.rst``: the fine word now follows the registered phase error through one
multiplier, one shared serial unit forms what changes at a write or a calibration step, and FREF is inverted once
at the root of the clock, with gated clocks for the registers.

Set-up writes on the logic's own edge
-------------------------------------
The cosimulation wrapper (``tb/loop_cosim.sv``) drove its set-up writes and released reset on the falling edge of
its set-up clock, the logic's capturing edge. With the bus taken straight from its pins and the registers behind
clock gates, the gate opened for the reset and its flops took the bus on the same edge, so HOLD read zero and the
wrapper test fell back to COARSE after three FINE cycles (``tests/test_corner.py``). The wrapper now writes and
releases reset on the rising set-up edge, as the host does on the rising FREF edge.

Logic paths longer than half a reference period
-----------------------------------------------
With the buses captured on the falling FREF edge and the words updated on the next rising edge, the edge search,
the ε multiply, the filter and the gain multiply needed about 16 to 17 ns against 10 ns at the slow corner (Yosys
synthesis and OpenSTA on the kit's slow Liberty, before layout, without derate). The logic then moved to the
falling edge throughout, with the proportional gains prepared a cycle ahead, and the lean logic now registers the
phase error before its one multiplier (``doc/failure_lean_logic.rst``). The loop delay in ``cs_pkg`` and
``model/gears.py`` describes this timing.

Early realignment on entry to FINE
----------------------------------
R_R was realigned on the edge that applied the preset words, so φ_V still carried the old frequency. PHE sat at 7
to 22 UI, the fine word reached its rail and lock was lost (``tb_loop``). The realignment now waits until φ_V
reflects the preset words, and the integral is masked until its two inputs are aligned.

Cosimulation hang on wide ports
-------------------------------
The first loop wrapper had one 92-bit input and one 41-bit output port. ngspice stopped at the first logic event
and spun in the Icarus shim. The shim keeps each port's bits in one 32-bit word, so a wider port is never fully
updated. The wrapper ``tb/loop_cosim.sv`` splits its vectors into ports of 32 bits or fewer.

Parameters in behavioural sources
---------------------------------
The behavioural oscillator read its per-code table through brace expressions of subcircuit parameters, and the
coarse frequency came out at 3.07 GHz instead of 900 MHz. Brace expressions in a B-source were substituted
wrongly, and node names that were prefixes of parameter names made it worse. The expressions now use the
parameters by name, without braces, and no port or node name is a prefix of a parameter.

Ring stalls at low current
--------------------------
With a starving pair for each stage, the ring stopped, or fell into a small fast oscillation, at low current,
worst at ff and −40 °C. Both switch paths conducted their limited current together, so a stage had no gain at its
DC point. The first ring then took one shared pmos source and nmos sink for all three stages, and plain
minimum-length inverters between those rails always have gain. The quiet chain's ring is starved from its nmos
side alone (``doc/failure_jitter.rst``).

Ring rails drift and duty moves with code
-----------------------------------------
The shared top source sat at the edge of saturation, so the ring's rails drifted for about 30 ns. Its pmos side
was then mirrored at 1.25 times with shorter sources. With a plain buffer the duty of CKV moved from 45 to 73 %
with code and corner, because the ring swings between rails whose level moves. The first buffer inverter is now
ac-coupled and biased at its own threshold.

Bank cells kick their bias lines
--------------------------------
Series-switched coarse cells swung their drains by 0.9 V and kicked iref, leaving a 2 % frequency tail for 75 ns
after a code step. The coarse cells steer into a pmos dump, and iref has 4 pF. The medium and fine pmos-dump
cells kicked their lines for 0.4 to 1.4 µs. In the first control chain they then steered complementarily into a
replica of the control diode and settled in 15 to 20 ns.

Narrow and short devices in the banks
-------------------------------------
Narrow pmos cells carried 25 to 30 % more than their ratio (medium +25 %, fine +45 %, tilt at 1.3 in place of
0.85), and short nmos in weak inversion gained 30 % from drain voltage. The first control chain's banks then took
unit-geometry pmos with local divider chains, and its tilt legs and fine chain 8 µm lengths.

Manual preset not on the banks before run
-----------------------------------------
The DCO ran on the reset words until the controller started, so FE was still settling when FINE began. The preset
words now reach the banks as soon as they are written.

Medium transfer set off by the first correction
-----------------------------------------------
The 0.25 UI start offset gave a proportional kick of 33 fine codes, which crossed the transfer threshold and
moved a medium code that was later moved back. The transfer is now judged on the integral part of the word.

Loop run starting from reset levels
-----------------------------------
The first transistor loop runs started from a DC solution that did not converge, and with initial conditions the
oscillator ran at 2.4 GHz for tens of nanoseconds, because the logic's outputs sat at reset codes and the bias
enable was low for the first set-up cycles, which discharged iref. The cosimulation wrapper now drives the preset
words, trims and bias enable from the first time point.

Loop run starting under uic
---------------------------
The next transistor runs took the oscillator's operating point from a separate deck and started with ``uic``, so
every node that the .ic list could not name started at 0 V, among them the inner node of each cap_cmim and the
internal nodes of the PSP devices. VDDA fell to 0.12 V at the first step, the ring started near 2.8 GHz and
drifted for hundreds of nanoseconds, and the fine word ran to its rail (tt and ss). ``benches/loop.sp`` now runs
without ``uic`` and holds only the logic's code nodes and one ring node while ngspice finds the whole deck's
operating point. The loop bench counts the run as locked only when CKV from 10 to 20 ns lies within 1 % of its
settled frequency (``loop.start_error_pct``).

Late reading of the fine-word kick
----------------------------------
The sign check first took the fine word's kick as the change from the realigned trace row to the next, while the
logic then moved the fine word one row before the realigned error showed, so on the tt settling trace it read −6
codes of a 36-code kick and refused the run. The kick was moved to the row before realignment, with
``tests/test_loop_judge.py`` checking it on that trace and on its sign-flipped twin. With the lean logic the word
moves on the row after the realigned error, and the judge reads it there (``doc/failure_loop_corners.rst``).

VPA port mismatch at the top level
----------------------------------
A loop run showed a constant phase (FE equal to FCW on every cycle). The VPA had gained an ``fref_d`` port that
``catch_step_analog`` did not pass, so its ports were shifted. The instance now follows the subcircuit's port
list.

TDC word with bubbles at ff
---------------------------
The sampled TDC word had alternating bits near CKV edges at ff. The clock edges reached the flops 160 ps late and
the flop's pull-up was weak. The input devices now sit next to the written node, the keeper is weaker (L = 1 µm),
and the two clock phases run through matched pass-gate and inverter paths with a cross-coupled pair.
``benches/tdc.sp`` shows no bubble at the three corners and both crossings.

Sampling pulse, delay line and chain gate
-----------------------------------------
A 60 ps sampling pulse never reached the flops, and capacitor-loaded pulse stages now widen it to about 230 ps at
tt. The FREF delay line had an odd number of inversions, so the chain gate opened at FREF_D instead of FREF. The
gate closed only 34 ps after the pulse at ff, and capacitor loading on the closing path now gives at least 100
ps. A chain stage of 37 ps at ss was brought to 33.7 ps with 0.6/1.2 µm inverters in four fingers.

VPA sample pulse
----------------
The VPA's sample pulse was a runt (0.8 V, 70 ps), so no count was written, and widening it pushed the sample past
the 1.3 GHz window at ss. The sample register is now a latch that opens at FREF_D and closes a few gates after
CKR, and it holds the count until the next FREF_D.

Phase bench reference pulse
---------------------------
In ``benches/phase.sp`` a short FREF pulse closed the chain gate before sampling and made every 900 MHz point
wrong. The bench's FREF now stays high for the FREF-to-sample delay plus 0.7 ns. The sweep's later judges and run
time are in ``doc/failure_phase_sweep.rst``.

Cosimulation time reversal at ff
--------------------------------
The settling run at ff stopped with "time reversal in Icarus Shim VPI" after the loop had settled, because
d_cosim cut back a time step that Icarus had already passed. The logic's output delay is now longer than either
loop deck's largest step, first 50 ps and now 21 ps, and the settling run at ff finishes cleanly and locks
(``doc/failure_cosim_ff.rst``).

Oscillator drifts in the transistor loop run
--------------------------------------------
In the transistor run of the loop bench (ss, schematic) CKV started near 1.45 GHz and drifted through 900 MHz to
685 MHz over 200 ns, the fine word ran to its rails and the run stopped before its checks. That run started under
``uic`` (above). From the operating point of the whole deck the tt run held CKV within 0.75 % of its settled
frequency from 10 ns on, and the ss start is in ``doc/failure_loop_corners.rst``.

Logic outputs low at the first time point
-----------------------------------------
With the logic's output delay at 50 ps, a transistor run at tt saw CKV 0.45 % slow and drifting over its first 60
ns, and the fine word ran to its rail. The output bridges drive low until the logic's first outputs arrive one
delay after its first input event, the first set-up clock edge at 12 ps, so the code lines and bias enable fell
to 0 V for about 60 ps. A 1 ps delay avoided the kick but brought back the time reversal. The set-up clock now
starts high, so the logic sees an event at the operating point, the delay is 21 ps, just above the transistor
deck's largest step, and each word's route to its bank is modelled as 50 fF, which holds the start level through
the gap.

Transistor run's offset near the sign check
-------------------------------------------
The transistor run first started from the settled words with a 0.1 UI offset. A ring running 0.2 % fast at those
words shifts the realigned error by about 0.06 UI before the first correction, which brought the 0.1 UI offset
near the sign check's threshold of half the offset. The offset is now 0.25 UI, the same as the settling run's.

Operating point of the whole loop deck at ss
--------------------------------------------
In the sign-off run at ss the transistor loop deck stopped before its first time point: the transient operating
point failed with a timestep too small, after gmin stepping. The same deck found its operating point at tt and
ff. Source stepping alone also failed, with every node at nan. A 1e12 ohm shunt on every node (``.option
rshunt=1e12``) lets the point converge at once, and holding the ring's output at mid-supply while it is found
gives the ckv buffer's coupling capacitor the right charge. The run now locks at ss
(``doc/failure_loop_corners.rst``).

Stop conditions read as failed runs
-----------------------------------
The cheaper dco bench stops its transient at each code change with ``stop when`` and resumes it, and ngspice then
prints "simulation interrupted". The loop and model benches run ``dco.sp`` through ``model/ngspice.py``, which
counted that line as a failure, so both benches stopped at every corner in a sign-off run while the dco bench
itself passed. An interruption now counts as a failure only when no ``condition met: stop`` line stands in the
four lines before it (``tests/test_corner.py``).

Medium bank kick at each update
-------------------------------
On the first control chain the medium DAC's dump diode held each dumped cell's node 81 mV under ictl at 900 MHz,
so every cell that turned on charged its node from the ring's control line. Across the carry 31 to 32 the ring
lost 0.10 UI, and the transistor loop answered a one-code step with a kick that the model lacked (short decks at
tt, schematic). A dump of an eighth of the ring's control diode, level with ictl at 900 MHz, brought the carry to
0.03 UI, the rest coming from the switches' gate edges. The quiet chain's cells replaced this bank
(``doc/failure_bank_carry.rst``).

Fine bank kick at its major carry
---------------------------------
On the first control chain an update of the fine word across 64 turns about 64 units on and 63 off, and the ring
lost 0.05 to 0.11 UI across it (schematic, at the coarse code nearest 900 MHz). In that chain's CI run the
transistor loop at ff settled into a three-cycle pattern across the carry with a −32.3 dBc spur, and dummies and
a levelled dump on copies cut the carry only from about 0.09 to 0.077 UI at ff. The quiet chain's cells, whose
dump is held near ictl's level, keep every carry within 0.005 UI (``doc/failure_bank_carry.rst``).

Settling run too short at ss
----------------------------
Once the behavioural oscillator took the medium and fine steps at its own coarse word, about 15 % under those at
c_mid at 900 MHz, the loop's gain fell below the normaliser's, and the settling run at ss_125C_1v14 (schematic)
ended its 30 reference cycles with the phase error still creeping toward zero. A copy of that run locked at 420
ns when continued to 60 cycles. The settling run now runs 60 cycles (``SETTLE_CYCLES`` in ``model/corner.py``),
and in the first control chain's CI run on the extracted core it locked at 260, 480 and 460 ns at tt, ss and ff.

Trim search read with a coarser step than the sweep
---------------------------------------------------
The dco bench's trim and tilt search ran each pass with a step limit of a twentieth of the expected period (about
100 ps at c_lo), while its coarse sweep uses 40 ps. At tt the search read the step at trim 18 as 48.9 MHz against
the sweep's 46.9 MHz, and a model fitted to the sweep put the logic's calibration on trim 19 where the bench had
chosen 18. Longer settling before the first reading moved neither figure. The search now keeps the sweep's 40 ps,
and in scratch runs of the dco bench (``--samples 0``, schematic) it read 47.3 MHz against the sweep's 46.8 MHz,
with the trims still 18, 19 and 16 at tt, ss and ff.

Trim scale extrapolated from the search's codes
-----------------------------------------------
The model's trim scale came from the two to four codes that the dco bench's search read next to its answer and
was extrapolated along the unit current beyond them. Fits of the quiet chain made that way reached 2.3 at trim
63, and the logic bench's calibration-failure case drove the VPA model to 1354 MHz against its 1300 MHz rating
(design review G7). The dco bench's nominal run now also reads the step at c_lo at trims 0, 16, 32, 48 and 63
and at c_hi at tilts 0, 8 and 15, and ``model/fit_models.py`` joins measured neighbours only. At trim 63 the
measured scale is 1.81, 1.76 and 1.98 at tt, ss and ff (extracted core), and the failure case peaks at
1189.9 MHz. The extra readings add about 47 s to the 2.6 minutes of a nominal run at tt.

Failed readings that kept the last frequency
--------------------------------------------
The first trim pass at trim 0 started after the bank readings in the same loop turn and took the last bank
reading, 1121.6 MHz at code 16, as its own. Its second reading then had a window of 2.9 ns against a ring near
260 MHz, its period measures failed, and each vector kept the value of the reading before, so the deck's own
checks passed on that frequency and only signoff's report of the failed measure voided the run. The pass now starts on the loop turn after, and every reading first sets its
frequency to 0 and its lateness to 1, so a failed measure fails the reading's checks.

Ring supply resonance in the dco bench
--------------------------------------
The quiet chain's ring draws about 1 mA in pulses at three times its frequency. The dco bench fed it through the
1 nH package lead onto one undamped 2.4 pF cap_cmim, which rang near 3 GHz, and the continuous sweep on the
extracted core read the codes near 1 GHz up to 5 % low against separate runs of each code. The steps around code
13 then read 38 to 42 MHz and their neighbours 54 to 58 MHz at every corner, so step_max failed at ff with
mismatch (``signoff sim signoff/catch_step.toml dco``, extracted core). The bench now feeds one supply through
the package onto the IP's own damped decoupling, as ``catch_step_analog`` has it, and the same run reads every
step between 48.7 and 51.9 MHz at tt. The ring and coarse DAC benches got the same network.

A probe on the ring's starving node
-----------------------------------
The dco bench pulled the control node to its rail through a 400 µm probe for an unstarved reading. With no
control mirror that node is the ring's own starving node, and the probe's junctions loaded it when off. The
unstarved frequency is the ring bench's row alone, and the dco bench lost its probe.

Trim switches that set the current
-----------------------------------
The trim legs of the quiet chain were first switched at their drains by nmos devices whose sources sat on iref.
At ss, −40 °C and 1.14 V the switches ran out of gate drive as iref rose, each switched leg carried 6.4 µA
against 8.7 µA, and the trim spanned 0.5 to 1.6 (design review Q1, schematic runs). Each leg unit now has its own
pmos switch at its source, and the trim currents at codes 0, 21, 42 and 63 are 1.00, 2.00, 3.00 and 4.00 times
the first at tt, ss, ff and that crossing. The tilt generator's nmos switches, first 0.5 µm wide, likewise set
their legs' current until they were widened to 1 µm a leg unit.

Coarse DAC settling read through the ring's ripple
--------------------------------------------------
With the cells sinking from the ring's starving node, their output conductance carries the ring's ripple into
iout, and 2 ns averages that hold no whole number of periods moved by ±4.5 µA, twice the 4 % band of a unit step.
The bench read 84 ns, the whole window. Every average now runs over two whole ring periods, and the settling
reads 4 ns at tt (schematic).

Sweep readings that move with the run's history
-----------------------------------------------
The dco bench's carry records add about 330 ns at two coarse codes to its one transient, and the sweep's other
figures then moved against the previous deck (``signoff sim signoff/catch_step.toml dco --samples 0``). On the
extracted core every figure moved by less than 1.1 % at tt and ss, and at ff ``medium_span_steps`` rose from 3.13
to 3.22. In the schematic run at tt ``fine_span_steps`` fell from 3.97 to 2.79, because one edge at fine 127 and
code 16 was measured 14 ps before its crossing in the saved waveform. The readings of three and six periods start
just after a stop and resume of the run, which alone moved the ring's period by up to 0.1 % for the next few
periods. Readings over more periods, or fitted lines as in ``model/bank_kick.py``, would make the sweep's figures
independent of the history.

A fault patch written against an older wait
--------------------------------------------
The clean-clone CI run of commit 573056e met all 35 rows, but signoff's fault stage ended with an error,
because the logic fault ``logic_cal_plain_window`` no longer applied: its hunk in ``rtl/cs_pkg.sv`` still
named the 256-cycle wait that the bias bench had since raised to 320. The patch was written again against
the product, and on a copy it failed the logic bench with five failures (the calibration count cases at tt,
ss and ff and the trim at ss). A change to a constant that a fault patch names must carry the patch with it.

Run time of the benches
-----------------------
The clean-clone CI run of commit ad10ed0 took 84 minutes of wall time and 474 CPU-minutes on 8 cores, and one
on a slower host 150.5 minutes and 851 CPU-minutes: each dco bench run took 6 to 15 minutes and ran about 31
times, the loop bench 44 to 60 minutes a corner, and the faults 22 to 36.5 minutes after the rows. The dco bench
now reads each frequency in a run of its own (``doc/failure_dco_bench_time.rst``), mismatch samples skip the
bank spans and carry records, and the transistor runs start in lock and run 15 reference cycles
(``doc/failure_loop_start.rst``). The clean-clone CI run of commit 1f9d0ba took 43.5 minutes of wall time and
236 CPU-minutes, the rows 32 minutes and the faults 10.6 after them. Wall time of each bench in that run, with
every core busy for most of it (from its run folder's files):

.. table:: Wall time of each bench, clean-clone CI run of commit 1f9d0ba

   ========================================  ========  ========  ========
   bench                                     tt        ss        ff
   ========================================  ========  ========  ========
   dco, nominal                              3.4 min   3.4 min   3.6 min
   dco, mismatch sample (mean of 24)         1.4 min
   tdc                                       0.5 min   0.5 min   0.4 min
   phase                                     9.1 min   12.3 min  8.8 min
   outbuf                                    0.1 min   0.2 min   0.1 min
   model (dco, tdc, hops, noise)             5.8 min   5.8 min   5.7 min
   loop (dco to the transistor pair)         19.9 min  19.8 min  20.6 min
   logic (111 cases, reset test)             1.5 min
   flow                                      11.5 min
   fault fine_dac_ratio, three corners       10.6 min
   fault medium_mirror_half, three corners   5.6 min
   fault logic_duty_numerator                1.2 min
   ========================================  ========  ========  ========

Coarse DAC averages read from the simulator's points
----------------------------------------------------
At ``ss_125C_1v14_bcs`` the coarse DAC bench read 84 ns, its whole window, though iout had settled in 4 ns:
``meas avg`` snaps its window's ends to time points, and one 20 ps step of the ring's 0.3 mA ripple at an end
moved a two-period average by up to 2.6 µA, more than the 4 % band of 2.5 µA. Its last window also ran past the
end of the run for a ring near 600 MHz, and its start window past the code step for the slow cold ring. The
bench now reads each average from the running integral of iout at the two ring edges, ends later and leaves
its figures out when a window lacks its edges; every crossing reads 4 ns (``doc/crossings.rst``).
