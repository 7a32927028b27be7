Cosimulation time reversal at ff
================================

How the logic runs in the loop decks
------------------------------------
The controller runs in Icarus inside ngspice's d_cosim model (``benches/loop_logic.sp``, written by
``model/make_bridges.py``). After each accepted time step d_cosim moves Icarus up to the end of that step and
replays the input edges at their own times. An output that Icarus produces inside the step reaches the
analog side after the model's ``delay``, counted from the output's Icarus time. When the output lies more
than that delay before the end of the step, d_cosim cuts the accepted step back to a breakpoint a third of
the delay after the output, and ngspice redoes the step so that the analog side sees the output in time.

What failed
-----------
The settling run of the loop bench at ff_m40C_1v26 (``signoff sim signoff/catch_step.toml loop --corner
ff_m40C_1v26``, behavioural oscillator and phase domain around the real logic) printed::

    Error: time reversal (1.950785e-07->1.950782217e-07) in Icarus Shim VPI!

ngspice itself ran to the end. The run covered all 610 ns, the logic logged all 31 reference cycles and the
loop locked, but ``model/ngspice.py`` fails a run on any line that starts with ``Error``, so the loop bench
stopped before its transistor run. The settling run alone, started again from the same block figures, gives
the same message at the same time.

Cause
-----
FREF fell through mid-supply in the step that ended at 195.0775 ns. The input bridge adds 1 ps, so Icarus
saw the falling clock at 195.0785 ns, and the controller changed its words at that instant because its
registers run on the falling edge. The step that ngspice had just accepted ended more than the old 1 ps
delay after that output, so d_cosim cut it back to about 195.0788 ns. The retried step ended at 195.07822 ns
instead, 0.28 ps short of the time Icarus had already reached. d_cosim logged "XSPICE time is behind vtime"
for that step, and the Icarus shim printed the reversal and held Icarus until ngspice passed it.

In d_cosim's source (read in ngspice's public repository, not taken from the installed ngspice-45) a step cut
back to a logic output is the only way for Icarus to get ahead of ngspice, since otherwise d_cosim moves it
only to times that ngspice has accepted. The run met the short retry once.

Fix
---
The logic's outputs now follow its clock by 50 ps (``DELAY_PS`` in ``model/make_bridges.py``). That is longer
than the largest time step of either loop deck (5 ps in the settling run, 20 ps in the transistor run), so
every output lies within the delay of the end of its step. d_cosim then passes each output on with the rest
of the delay and never cuts a step back. The delay is also shorter than the kit flip-flop's fastest
clock-to-Q (0.127 ns for sg13g2_dfrbp_1 in the fast_1p32V_m40C Liberty, at its fastest clock edge and
lightest load), so the model's logic is never slower than its cells would be.

``write_params()`` in ``model/corner.py`` refuses a loop deck whose ``t_max`` exceeds that delay, and the
settling deck now takes its step limit from ``loop_params.sp``. The wrapper ``tb/loop_cosim.sv`` also reads
the return value of ``$rewind``, which removes an Icarus warning from every loop log.

Results
-------
Settling runs of the loop bench (behavioural oscillator and phase domain fitted to the schematic blocks at
the corner, real logic), from ``dco.sp`` and ``tdc.sp`` figures of the same corner. Lock is judged by
``corner.judge()``. The figures with 1 ps at ff come from the failed settling run, whose waveforms were complete.

.. list-table::
   :header-rows: 1

   * - corner
     - logic delay
     - log
     - locked
     - settle (ns)
     - CKV (MHz)
     - spur (dBc)
     - last PHE (UI)
     - final words
   * - ff_m40C_1v26
     - 1 ps
     - time reversal
     - 1
     - 120
     - 900.166
     - -56.9
     - -0.026
     - 10, 36, 70
   * - ff_m40C_1v26
     - 20 ps
     - clean
     - 1
     - 120
     - 900.185
     - -56.6
     - -0.026
     - 10, 36, 70
   * - ff_m40C_1v26
     - 50 ps
     - clean
     - 1
     - 120
     - 900.210
     - -53.9
     - -0.026
     - 10, 36, 72
   * - ff_m40C_1v26
     - 100 ps
     - clean
     - 1
     - 120
     - 900.212
     - -55.8
     - -0.026
     - 10, 36, 70
   * - tt_25C_1v20
     - 1 ps
     - clean
     - 1
     - 120
     - 900.215
     - -57.9
     - -0.030
     - 11, 32, 62
   * - tt_25C_1v20
     - 50 ps
     - clean
     - 1
     - 120
     - 900.157
     - -51.8
     - -0.030
     - 11, 32, 62

Between 1 ps and 100 ps of delay the lock, the settling time and the last phase error do not change, and
CKV moves by under 0.06 MHz. The spur moves by up to 6 dB, all well under the specification's -35 dBc,
because the later words shift single TDC codes in some cycles and the loop then dithers the fine word over a
slightly different set of codes in the ten judged cycles. A settling run takes about 70 s of CPU on one
thread at tt and at ff, with the Icarus build. The tt run with 50 ps came out the same from the bench
(``signoff sim signoff/catch_step.toml loop --corner tt_25C_1v20``, stopped after its settling run) and
from the settling run alone.

The transistor deck (``benches/loop.sp``, every analog block as schematic transistors, real logic) ran at
ff_m40C_1v26 from the settled words (10, 36, 72) for 110 ns of the bench's 250 ns. It ended without an error
line or a d_cosim message, after 27 minutes of wall time on one thread of a loaded machine. Its first 20 ns
alone took 372 s of CPU in a separate run, and the remaining 90 ns at most 21 minutes, so the full 250 ns
would need roughly an hour and cannot finish within the run's 45-minute limit at ff.

The ring in that run starts near 3.8 GHz and falls to 1.1 GHz by 100 ns, so the run does not lock. With the
old 1 ps delay the same deck gives the same start (CKV 3777 against 3771 MHz from 2 to 5 ns, 2054 against
2052 MHz from 10 to 20 ns), so that fault lies in the transistor start-up and not in the cosimulation.
