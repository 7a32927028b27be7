Cosimulation time reversal at ff
================================

The controller runs in Icarus inside ngspice's d_cosim model (``benches/loop_logic.sp``). After each accepted
time step d_cosim moves Icarus to the end of that step and replays the input edges at their own times. An output
that Icarus produces inside the step reaches the analog side after the model's ``delay``, counted from the
output's Icarus time. When the output lies more than that delay before the end of the step, d_cosim cuts the step
back to a breakpoint a third of the delay after the output, and ngspice redoes it.

Failure
-------
The settling run of the loop bench at ff_m40C_1v26 (``signoff sim signoff/catch_step.toml loop --corner
ff_m40C_1v26``, behavioural oscillator and phase domain around the real logic) printed::

    Error: time reversal (1.950785e-07->1.950782217e-07) in Icarus Shim VPI!

The run covered all 610 ns and the loop locked, but ``model/ngspice.py`` fails a run on any line that starts with
``Error``, so the bench stopped before its transistor run.

Cause
-----
Icarus saw FREF fall at 195.0785 ns, and the controller changed its words at that instant. The step that ngspice
had just accepted ended more than the 1 ps delay after that output, so d_cosim cut it back to about 195.0788 ns,
but the retried step ended at 195.07822 ns, 0.28 ps short of the time Icarus had already reached. In d_cosim's
source a step cut back to a logic output is the only way for Icarus to get ahead of ngspice.

Fix
---
The logic's output delay (``DELAY_PS`` in ``model/make_bridges.py``) is longer than the largest time step of
either loop deck, so every output lies within the delay of the end of its step and d_cosim never cuts a step
back. ``write_params()`` in ``model/corner.py`` refuses a loop deck whose ``t_max`` exceeds it. The delay was
first 50 ps and is now 21 ps, because the bridges drive low until the first outputs arrive
(``doc/design_failures.rst``, section Logic outputs low at the first time point).

Run
---
Settling runs at ff_m40C_1v26 (behavioural blocks fitted to the schematic, real logic) with delays of 1, 20, 50
and 100 ps all locked in 120 ns with a last phase error of −0.026 UI, CKV within 0.06 MHz and spurs of −53.9 to
−56.9 dBc, and only the 1 ps run logged the reversal.
