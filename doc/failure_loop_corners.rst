The transistor loop run at ss and ff
====================================

How the run works
-----------------
The loop bench (``python3 model/corner.py loop``) follows its settling run on the behavioural oscillator with a
transistor run of 18 reference cycles, ``benches/loop.sp``, started from the settled words with a 0.25 UI
offset. Every analog block is a transistor netlist and the logic runs in Icarus through d_cosim. Since this
change the bench also runs the transistor run's twin with a medium step, side by side on a second thread, for
``loop.agree_pct``.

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

The agreement misses at tt. The settled medium word there is 31, so the step is the medium bank's major
carry, 31 to 32, where all six bits switch. On transistors the fine word first rose by 11 codes while the
model's stayed put, and the phase error of the sample one cycle after the step lay 0.086 UI behind the
unstepped run's, the opposite way to a faster ring. The fine word then settled at about 30 codes down against
the model's 39, so this step on transistors is about three quarters of the average medium step that the
model takes from ``dco.sp``. The model has neither the carry's switching kick nor its short step.

At ss and ff the agreement has no figure. The fine word sat on its rail in both runs, and the controller raised the
medium word itself, in the unstepped run at cycle 14, so the difference of the two fine words is not the
step's response. At ff the unstepped run's fine word reached 113 and the controller traded it for a medium code
at cycle 17, while the stepped twin, its fine word lower, kept its medium word. ``step_response()`` refuses
such a pair and the row fails. Up to cycle 16 the ff responses differed by at most 7 codes against the
model's 35, but that span is nine cycles, not twelve, and is no figure of the row.

The ff transistor run now takes about 25 minutes of CPU against more than its 70-minute limit before, and
each corner's two transistor runs run side by side, so the loop bench takes about 6 minutes of block runs
and settling plus the longer of the two.
