The transistor loop run at ss and ff
====================================

How the run works
-----------------
The whole loop on transistors (ring, DACs, bias, TDC, retimer, VPA, output buffer and stub, with the real
logic in ngspice's d_cosim under Icarus) costs about 8 s of CPU time a nanosecond at tt, so the run that the
specification describes would take over 30 minutes a corner. The loop bench (``python3 model/corner.py
loop``) therefore runs the loop in two parts.

The settling run puts the behavioural oscillator (``benches/beh_dco.sp``, with its code table, medium and fine
steps and carry kicks measured by ``benches/dco.sp`` at the corner) and the behavioural phase domain
(``tb/beh_phase.sv``, with its stage delay measured by ``benches/tdc.sp``) around the real logic. It starts
from the preset with a 0.25 UI phase error in gear 0 and runs 60 reference cycles, in which ten settled
cycles must follow the realignment.

The transistor run, ``benches/loop.sp``, runs 18 reference cycles from the settled words with a 0.25 UI
offset, with every analog block as a transistor netlist. It starts from the operating point of the whole
deck, with only the code nodes, one ring node and the ring's output held while ngspice finds it. It shows the
count (every phase advance equal to FCW within a tenth of a cycle) and the sign of the correction (the fine
word's kick and the fall of the phase error), and gives the spur, the power and CKV's frequency error from 10
to 20 ns against the last ten cycles. Since this change the bench also runs the transistor run's twin with a
medium step, side by side on a second thread, for ``loop.agree_pct`` (below).

``loop.locked`` is 1 only when the settling run locks and the transistor run realigns with ten or more cycles
after it, counts right, corrects with the right sign and starts within 1 % of its settled frequency.
``doc/lock_transient.png`` shows both runs at tt from the loop bench of the CI run of commit 0640ba6
(``model/plot_lock.py`` on its run folder).

Operating point at ss
---------------------
In the sign-off run the transistor run at ss_125C_1v14 stopped with "Transient op failed, timestep too
small". With ``.option gminsteps=0`` alone, source stepping also failed, and the last node voltages in the log
were all nan, from the reference inverters through the bias to the logic's output bridges. During the stepping
the kit's resistor model warned that the damping resistors of both supplies (``xdampa``, ``xdampd``) and the
bias resistor ``xbias.xr1`` saw more than their rated voltage.

A shunt of 1e12 ohm on every node (``.option rshunt=1e12``, as in ``benches/phase.sp``) lets the operating
point converge at once, with no gmin or source stepping, in 58 s at ss. The shunt passes 1 pA at 1 V, far
below any bias current in the IP. With KLU in place of the default sparse solver the same point failed
again with nan at every node, so the deck keeps the default solver.

Start at ss
-----------
A 45 ns run at ss with the operating point found showed CKV switching once at 0.26 ns and then not again
until 15 ns, and its period still falling by 1.5 % from 18 to 45 ns. The operating point held the ring's
node a1 low, so a3 sat at the low rail, and the ckv buffer's coupling capacitor took its charge from there.
Once the ring ran, the buffer's input stayed above its threshold until its bias resistor (about 30 ns)
had moved it back. The start conditions (``start_conditions()`` in ``model/corner.py``) now also hold a3 at
mid-supply while ngspice finds the operating point. In the same 30 ns run at ss CKV then switched from
0.76 ns, and its period moved by 0.3 % from 9 to 30 ns. The ring itself (``spice/dco_ring.sp``) is unchanged.

Where the time goes at ff
-------------------------
The first 45 ns of the transistor deck were run at tt and ff from the loop bench's run folders, one thread
each, on the shared machine, with ngspice's ``rusage``:

.. list-table::
   :header-rows: 1

   * - deck
     - corner
     - accepted points
     - rejected points
     - iterations
     - CPU (s)
   * - as before (trtol cut to 1)
     - tt
     - 4664
     - 983
     - 20400
     - 387
   * - as before
     - ff
     - 5147
     - 1156
     - 22748
     - 498
   * - ``xtrtol=7``
     - tt
     - 3676
     - 43
     - 13994
     - 297
   * - ``xtrtol=7``
     - ff
     - 3744
     - 180
     - 15074
     - 373
   * - ``xtrtol=7``, ``klu``
     - tt
     - 3676
     - 43
     - 13994
     - 268
   * - ``xtrtol=7``, ``klu``
     - ff
     - 3744
     - 180
     - 15074
     - 327
   * - ``xtrtol=7``, step and logic delay doubled to 40 and 41 ps
     - tt
     - 2813
     - 239
     - 12977
     - 291

ngspice cuts trtol from 7 to 1 for any deck with XSPICE devices, and at 1 a fifth of the points were
rejected. The option ``xtrtol=7`` keeps trtol at 7. Over the same 45 ns CKV's frequency moved by 0.024 % at tt
and 0.004 % at ff, and the supply power by 0.03 % and 0.4 %. After the first 5 ns, 93 % of the steps at tt and
78 % at ff sit at the deck's 20 ps limit, and the first 5 ns (the register set-up clock and the start) take 1640
of the points. A 40 ps limit needed more iterations for each point and saved nothing. KLU saved 4 to 10 % of
the CPU time with the same waveforms, but failed the operating point at ss (above). An ff point costs about
20 % more device evaluation than a tt point, and the machine's load moves every figure here by about as much.

The deck now keeps ``xtrtol=7`` and the default solver. The cycle count stays at 18, because the agreement
needs twelve cycles after a step at the seventh, which is the run's realignment.

Agreement on a medium step
--------------------------
``loop.agree_pct`` compares the fine word's response to one medium code step on transistors and on the
fitted models. The transistor run's twin (``agree``) is the same deck with the bank's medium word raised by
one code at reference cycle 7, the cycle of the realignment, by the cosimulation wrapper
(``tb/loop_cosim.sv``, parameters ``STEP_CYCLE`` and ``STEP_MEDIUM``); the controller sees the step only as a
frequency error. The response is the twin's fine word less the transistor run's, cycle by cycle, so the
response to the offset and any start error cancel. The same pair runs on the settling run's behavioural
oscillator and phase domain at the corner (``model_plain``, ``model_step``). The figure is the largest
difference between the two responses over the twelve cycles after the step, as a percentage of the model's
peak response (``step_response()``, ``agree_pct()`` and ``agreement()`` in ``model/corner.py``, tests in
``tests/test_agree.py``).

Both transistor runs and both model runs set the FINE hold bit of CTRL (``doc/registers.md``), which the
controller obeys from the cycle before the step, so it can't move the medium word itself inside the twelve
cycles. The bit came after the runs of the sections Results, Agreement attempts and The quiet chain below.

Spur at any offset and deterministic jitter
-------------------------------------------
Over the same last ten cycles as ``loop.spur_dbc``, the loop bench reports two figures that no row judges.
``loop.spur_any_dbc`` is the largest phase-modulation sideband at any offset from 1.5 cycles of the window
(7.5 MHz) up to 25 MHz, at ``loop.spur_any_offset_mhz``. At each offset of a 100 kHz grid that also holds
every 50/k MHz, a quadratic trend in the edge index, the reference spur's first three harmonics and one
sinusoid are fitted together to the CKV edge times, and the offset that leaves the least residual is taken.
In a 200 ns window two tones in the band closer than about 5 MHz can't be told apart, and a second tone
further off can move the offset by a few grid steps. ``loop.deterministic_jitter_ps`` is the edges' rms
deviation from the same quadratic trend. The transient has no noise source, so this is deterministic jitter
alone and never a measure of random jitter.

Results
-------
Every figure below comes from ``signoff sim signoff/catch_step.toml loop --corner X`` on this deck,
schematic, one thread a run, on the shared machine. The ff bench printed every figure below and then exited
with 1 for the missing agreement, so signoff read none of them; the bench now leaves ``loop.agree_pct`` out
and keeps the rest, as the ss run shows. The ss runs were first made by hand with the bench's own functions,
and the bench then gave the same trace and figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - settling run
     - locked, 120 ns
     - locked, 120 ns
     - locked, 120 ns
   * - realigned phase error (UI)
     - 0.293
     - 0.432
     - 0.331
   * - fine word's kick (codes)
     - +39
     - +54, to its rail at 127
     - +40
   * - phase error at the last cycle (UI)
     - 0.013
     - 0.371
     - 0.104
   * - ``loop.locked``
     - 1
     - 0
     - 1
   * - ``loop.spur_dbc``, last ten cycles
     - −46.3
     - −57.4
     - −42.0
   * - ``loop.power_mw``
     - 1.73
     - 1.69
     - 1.84
   * - ``loop.start_error_pct``
     - −0.38
     - −0.87
     - −0.43
   * - ``loop.agree_pct``
     - 41.0
     - none
     - none
   * - CPU, transistor run and stepped twin (s)
     - 1516 and 1536
     - 1315 and 1329
     - 1527 and 1518

At tt the figures before this change were a kick of 36 codes, a last phase error of −0.01 UI, −41.3 dBc,
1.74 mW and a start error of −0.96 %, with about 40 minutes of CPU. The start now passes edges from the first
nanosecond, which moves the start error and the trajectory that the spur is taken over. Both changes were
made together, so this run does not separate the start's share from the option's.

What is still missed
--------------------
At ss the transistor ring at the settled words runs slow of the behavioural oscillator, so the realigned
error is 0.43 UI instead of the offset's 0.25 UI and the kick drives the fine word onto its rail. The
controller held it there and raised the medium word at cycle 14 on its own, and the phase error then fell,
from 0.505 UI to 0.371 UI by the last cycle. The sign check asks for a fall of a quarter of the offset from
the realigned 0.432 UI, to under 0.369 UI, so ``loop.locked`` is 0 by 0.002 UI. The run counted right in
every cycle and started within 0.87 %. A longer run, or a transistor run started from words fitted to the
transistor ring, would show the correction; neither was run.

The agreement missed at tt in the run above. The settled medium word there was 31, so the step was the
medium bank's major carry, 31 to 32, where all six bits switch. On transistors the fine word first rose by 11 codes while the
model's stayed put, and the phase error of the sample one cycle after the step lay 0.086 UI behind the
unstepped run's, the opposite way to a faster ring. The fine word then settled at about 30 codes down against
the model's 39, so this step on transistors is about three quarters of the average medium step that the
model takes from ``dco.sp``. The model had neither the carry's switching kick nor the ring's smaller step at
900 MHz. The section below finds both causes and records the attempts that followed.

At ss and ff the agreement has no figure. The fine word sat on its rail in both runs, and the controller raised the
medium word itself, in the unstepped run at cycle 14, so the difference of the two fine words is not the
step's response. At ff the unstepped run's fine word reached 113 and the controller traded it for a medium code
at cycle 17, while the stepped twin, its fine word lower, kept its medium word. ``step_response()`` refuses
such a pair and the row fails. Up to cycle 16 the ff responses differed by at most 7 codes against the
model's 35, but that span is nine cycles, not twelve, and is no figure of the row.

The ff transistor run now takes about 25 minutes of CPU against more than its 70-minute limit before, and
each corner's two transistor runs run side by side, so the loop bench takes about 6 minutes of block runs
and settling plus the longer of the two.

Agreement attempts
------------------
In the last sign-off run (schematic) ``loop.agree_pct`` read 37.2, 39.5 and 36.4 % at tt, ss and ff. The
settled medium words of that run were 32 at tt, 27 at ss and 36 at ff, so its steps were 32 to 33, 27 to 28 and
36 to 37, and none was the major carry. At every corner the transistor response reached about 34 codes by the
twelfth cycle against the model's 43, with dips of 5 to 6 codes that the model lacked.

The causes were found on transistors with short decks of their own, not committed. Each deck holds the bias,
the three DACs and the ring at tt with trim 18 and tilt 8 from the run's ``dco.sp``, and coarse code 11, the
settled coarse word. Frequencies are read over five periods on the ring node a3, and the medium bank's current
through a 0 V source in its output.

Static bank at 900 MHz
~~~~~~~~~~~~~~~~~~~~~~
With fine at 100, medium codes 29 to 34 read 893.80, 896.31, 898.95, 901.48, 903.91 and 906.37 MHz, and
the bank's current rose by 0.623, 0.624, 0.629, 0.622 and 0.624 µA a code. The carry 31 to 32 is neither short
nor long in current, and its 2.53 MHz lies within the spread of its neighbours (2.43 to 2.64 MHz). The bank's
mean step at this code is 2.52 MHz and the fine bank's 0.0766 MHz, against the 2.96 and 0.0875 MHz that the
model took from c_mid at 652 MHz. The ring's frequency per unit of current falls as its current rises. The
ratio of the two steps barely moves (32.9 against 33.8 fine codes a medium code), so the fine word's final
answer is about the same, but the loop's gain at 900 MHz is lower than the model's.

Switching kicks
~~~~~~~~~~~~~~~
The same deck, with the codes driven as the logic drives them (40 ps edges, 2 kΩ and 50 fF), gives the phase
that the ring loses across one bank update, against the settled frequencies before and after it. A positive
figure is phase lost.

.. list-table::
   :header-rows: 1

   * - update
     - units on
     - units off
     - lost, dump as drawn (UI)
     - lost, dump level with ictl (UI)
   * - medium 31 to 32
     - 32
     - 31
     - 0.101
     - 0.028
   * - medium 32 to 31
     - 31
     - 32
     - 0.098
     - 0.051
   * - medium 31 to 32, coarse code 2 (458 MHz)
     - 32
     - 31
     - none
     - −0.003
   * - fine 72 to 109
     - 37
     - 0
     - −0.010
     -
   * - fine 109 to 72
     - 0
     - 37
     - 0.045
     -
   * - fine 99 to 95
     - 28
     - 32
     - 0.035
     -
   * - fine 64 to 63
     - 63
     - 64
     - 0.059
     -
   * - fine 69 to 63
     - 58
     - 64
     - 0.061
     -

The medium bank's kick came from its dump. The dump diode (w=8u l=1u m=4) held each dumped cell's node at
0.259 V while ictl sat at 0.340 V, so every cell that turned on first charged its node from iout. Across the
carry 24 fC left ictl in the first nanosecond and the ring ran at 848 to 874 MHz for about 1.5 ns. The local
line nl moved by 1.5 mV only. This is the kick that the first tt run showed, 0.086 UI one cycle after the step.
With the dump level with ictl, 6.6 fC remains, nearly all within the first 100 ps of the edges, from the gate
edges of the switches.

In the fine bank a unit turning off costs about 0.0012 UI and a unit turning on gains about 0.0003 UI. These two
figures give every fine update in the table within 0.005 UI. The fine bank's dump (w=1u l=1u) sits 25 to 60 mV
under ictl, but a copy with a w=0.5u l=0.5u dump, 12 mV above ictl, still lost 0.048 UI on 69 to 63, so the fine
kick comes mostly from the gate edges of its switches. An update that crosses fine 64 costs about 0.06 UI,
near three TDC steps, and the loop's twins cross it in one run and not in the other.

Attempt 1
~~~~~~~~~
The bench as first written, above: 41.0 % at tt, and 37.2, 39.5 and 36.4 % at tt, ss and ff in the sign-off
run.

Attempt 2
~~~~~~~~~
Circuit and model. The medium bank's dump is now the ring's control diode at an eighth of its size
(w=4u l=0.5u m=2), level with ictl at 900 MHz for the 20 µA dumped at mid-scale and up to about 50 mV above it
at 458 MHz, which the table shows costs nothing. ``dco.sp`` now also prints both banks' steps at each coarse
code where it reads them (``medium_step_mhz_codeN``, ``fine_step_mhz_codeN`` at 0, c_lo, c_mid, c_hi and 16),
and the behavioural oscillator takes the steps at the run's coarse word, interpolated between those codes
(``bank_steps()`` in ``model/corner.py``). At tt that gives 2.543 and 0.0757 MHz at code 11.

``signoff sim signoff/catch_step.toml loop --corner tt_25C_1v20`` (schematic) then read 25.6 %, with the
transistor response peaking at 33 codes and the model's at 43. The largest difference, 11 codes at the tenth
cycle, follows the stepped run's fine word crossing 64 (64 to 57 at cycle 14), the fine bank's major carry.
The settled words were 11, 32 and 76, so the medium step was 32 to 33 again. The transistor run and its twin
took 1741 and 1733 s of analysis time. The run kept every other loop row: lock 1, −40.3 dBc, 1.74 mW and a start
error of −0.26 %.

The same bench at ss and ff read 19.5 and 40.5 %, with transistor and model peaks of 45 and 41 codes at ss
and 30 and 42 at ff. At ff the transistor run started from fine word 55 and answered the step with less than
the model, as at tt. At ss the settling run did not lock within its 30 reference cycles. With the steps
taken at the run's coarse word the loop's gain at 900 MHz is lower than the normaliser assumes, and the
phase error crept from −0.14 UI toward zero over the last 20 cycles. A copy of that run's deck continued to
60 cycles locked at 420 ns with the fine word at 57. The settling run is meant to run until the loop has
settled, so it now runs 60 cycles (``SETTLE_CYCLES`` in ``model/corner.py``), which costs about a minute of
CPU at each corner. The transistor runs at ss and ff counted right and corrected with the right sign, with
spurs of −39.8 and −45.7 dBc, and ff kept ``loop.locked`` at 1.

Attempt 3
~~~~~~~~~
Model. A copy of ``dco.sp`` measured the switching kicks at the coarse code nearest 900 MHz. From medium 32
and fine 64 it turned fine bits 0 to 5 on and then off, and medium bits 0 to 4 on and then off, and printed
the phase that the ring lost across each update against its settled frequencies before and after it. The
behavioural oscillator divided each figure by the units that switched and took a kick of that many cycles for
every unit of either bank that turned on or off. The kicks read, in UI for the whole update:

.. list-table::
   :header-rows: 1

   * - corner
     - coarse code
     - fine on
     - fine off
     - medium on
     - medium off
   * - tt_25C_1v20
     - 11
     - −0.018
     - 0.072
     - 0.037
     - 0.008
   * - ss_125C_1v14
     - 11
     - −0.016
     - 0.052
     - 0.049
     - −0.018
   * - ff_m40C_1v26
     - 10
     - −0.021
     - 0.110
     - 0.031
     - 0.031

The loop bench with that copy (``signoff sim signoff/catch_step.toml loop``, schematic) read 8.8, 23.1 and
31.3 % at tt, ss and ff. At tt the settled words were 11, 32 and 76, as in attempt 2. From the step's cycle
the transistor pair's difference ran 0, 0, 0, −7, −13, −18, −25, −29, −31, −29, −27, −32 and −33 codes, and
the model pair's 0, 0, 0, −6, −16, −18, −22, −29, −34, −32, −27, −29 and −34, so the largest difference is 3
codes of the model's peak of 34. The transistor and model peaks were 39 and 39 codes at ss and 30 and 32 at
ff.

The kicks cost the settling run its lock at ss and ff. At ss the fine word settled near 64, the fine bank's
major carry, where each update that crosses it turns about 64 units on and 63 off, and the word dithered from
61 to 71 for the last 20 cycles. At ff the fine word crept from 104 to 78 over 25 cycles, because a unit that
turns off costs five times the phase that one turning on gains, and the loop had not settled within the run's
30 cycles. A kick of 0.006 UI in one reference cycle is already 300 kHz of average frequency over that cycle.
The transistor runs themselves counted right and corrected with the right sign at every corner, and ended at
−0.07, −0.11 and −0.06 UI at tt, ss and ff.

The kick model was therefore not kept. It shows that the fine bank's switches, not the loop model, now set
the agreement, and that the same kicks would keep the transistor loop from settling within 300 kHz near the
major carry. The fine cell's two switches are driven by ``f`` and by its local inverter's ``fb``, so on
turn-off both are likely to be partly off for one inverter delay while the cell's node rises, and their gate
edges couple into ``iout``. No run has yet separated the two. One copy of the fine DAC scaled each cell's
local inverter with its bit (m=2 to 16 for bits 3 to 6), so that ``fb`` follows ``f`` as fast in the wide cells
as in the narrow ones. The kick measurement of ``dco.sp`` at ff_m40C_1v26 (schematic, ``--samples 0``) then
read 0.110 UI for the fine bits turning off and −0.044 UI for them turning on, against 0.110 and −0.021 UI
with the cells as drawn, so the late ``fb`` in the wide cells is not the cause of the turn-off kick.
A second copy added to each fine cell a dummy of half the switch's width on ``iout``, drain and source
joined, gated by ``fb``. The same measurement read 0.022 UI turning off and 0.071 UI turning on. The
dummies cancel the switches' gate feedthrough, which had hidden a loss on turn-on, but the carry, which turns
units on and off together, still costs about 0.09 UI as before. With the fine dump narrowed as well
(w=0.5u l=0.5u, level with ``ictl``), the copy read 0.022 UI turning off and 0.055 UI turning on, about
0.077 UI for the carry. The dump's level explains a fifth of the turn-on loss, and the rest has not been
found. These copies were measured at ff alone, and none of them went into the loop. Switches driven make-before-break from matched complementary edges, with half-size dummies on
``iout``, are the next step. The bench and the model stay those of attempt 2, and the row stays on the
pending list with these three attempts. Attempt 2 gives the best figures, 25.6, 19.5 and 40.5 % at tt, ss and
ff, and attempt 3 the best at tt alone.

The quiet chain
---------------
In the clean-clone CI run of the first chain the reference spur at ff read −32.3 dBc and the agreement 35.0 %,
because an update across the fine bank's major carry cost the ring up to 0.11 UI. The redesign of the DCO's
control chain for the jitter row (``doc/failure_jitter.rst``) changed the banks under the agreement and the
spur. Every bank cell now sinks its current from the ring's starving node with no control mirror, never stops
its current, and sits on a unit line of about 200 ohm. In ``signoff sim`` runs of the loop bench on the
extracted core the agreement read 9.8, 16.3 and 11.4 % at tt, ss and ff, and the reference spur −51.9,
−50.2 and −52.8 dBc. The stepped twin's controller held the medium word through the window at every corner, so
tt gives a figure again. The design review of the chain measured a bank update's cost on the schematic at
about 0.008 UI across fine 63 to 64, 0.012 UI back and 0.021 UI across medium 31 to 32, against 0.05 to
0.11 UI for the first chain's fine carry. Those costs are still above the 0.005 UI that the settling criterion
tolerates, and fine-carry-kick stays listed.

Clean bank updates
------------------
The bank cells now dump into a node held near ictl's level and every carry costs at most 0.005 UI
(``doc/failure_bank_carry.rst``), and the four agreement runs write the FINE hold bit of CTRL three cycles
before the step, which the controller obeys from the cycle before it, so the controller can no longer move the
medium word inside the window. With the first cells of this design, whose medium switches were narrower than
the cells' currents asked at ss, the loop bench (``signoff sim signoff/catch_step.toml loop --samples 0``,
extracted core) read 8.3, 23.5 and 9.1 % at tt, ss and ff. At ss the medium step 39 to 40 that the window
takes was 10 % under the bank's average step, which the behavioural oscillator uses, so the transistor pair's
answer peaked at −32 codes against the model's −37. A scratch copy of the pair started in lock (no phase
offset, the lock run left alone) read 21.6 % at ss and 15.4 % at tt, so the offset's correction in the window
was not the cause. With switches sized to the cells' currents the same step reads 2.58 MHz against a 2.60 MHz
average, and the bench read 2.7 % at tt and 16.7 % at ss, and the clean-clone CI run (commit 0640ba6) read
2.7, 16.7 and 6.3 % at tt, ss and ff. The transistor runs counted right and corrected with the right sign at
both corners, with the reference spur at −51.0 and −52.0 dBc, the largest spur up to 25 MHz at −37.0 and
−38.0 dBc (at 7.5 MHz, the bottom of the search, which the loop's own correction sets) and a deterministic
jitter of 4.0 and 3.3 ps rms.

In the clean-clone CI run of commit 0640ba6 the settling runs locked 240, 220 and 340 ns after the realignment
at tt, ss and ff, and the transistor run counted right and corrected with the right sign at every corner. At
tt it realigned with a phase error of 0.21 UI, kicked the fine word by 26 codes and brought the error to
−0.16 UI by its last cycle. At ss the kick was 32 codes from 0.25 to −0.14 UI, and at ff 28 codes from 0.23 to
−0.09 UI. The reference spur was −51.0, −52.0 and −51.6 dBc, and the supplies drew 3.06 mW at tt. The spur
search peaked at −37.0, −38.0 and −36.7 dBc, each at 7.5 MHz, the bottom of the search, and the edges deviated
from the quadratic trend by 4.0, 3.3 and 4.1 ps rms. Both figures come mostly from the loop's own correction,
which is still under way in the last ten cycles. At tt in an earlier ``make sim`` run the fine word fell from
82 to 53 while the logged phase error went from 0.14 to −0.14 UI, a slow swing of about ±10 ps across the
window, not a tone.
The registered loop
-------------------
With the lean logic the fine word follows the registered phase error, so the loop delay grew from 2 to 3,
the integral's fell from 3 to 1, and the gears were chosen again (``doc/failure_lean_logic.rst``). The
transistor run's fine word now first moves on the trace row after the realigned error shows, and the loop
judge reads the kick there. In the clean-clone CI run of commit ad10ed0 the settling runs locked 260, 240 and
460 ns after the realignment at tt, ss and ff, and the transistor runs counted right and corrected with the
right sign at every corner: a kick of 22, 24 and 22 codes from 0.23, 0.25 and 0.23 UI, with the error at
−0.18, −0.20 and −0.11 UI by the last cycle. The reference spur was −50.1, −51.3 and −50.6 dBc, and the fine
word answered the medium step 5.7, 14.7 and 10.0 % away from the models. The spur search peaked at −35.7 dBc
(7.5 MHz), −41.3 dBc (13.3 MHz) and −34.0 dBc (7.5 MHz), and the edges deviated from the quadratic trend by
4.7, 3.0 and 5.4 ps rms. As before, both come mostly from the loop's correction of the offset, which in gear 0
with the longer delay swings further below zero and is still under way in the last ten cycles.

With gear 0 at 1/4 and 1/128 a scratch run at ss missed the agreement at 22.2 %, and gear 0 went back to 3/16
and 1/128 (``doc/failure_lean_logic.rst``).
