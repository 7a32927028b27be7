Design failures
===============

Failures met while the blocks and benches were built, each with its cause and fix. Figures name their run.

Output buffer supply resonance
------------------------------
With one undamped 3.75 pF cap_cmim on VDDD, the 1 nH package lead rang near 2.6 GHz. At 650 MHz and tt
the supply rippled by 223 mV peak to peak and the duty at the stub end fell to 49.0 % (``benches/outbuf.sp``,
schematic). Doubling the capacitor only moved the resonance to twice 900 MHz. The cause is an LC of Q near 30
that some harmonic of 450 to 900 MHz always hits. A 15 pF branch in series with about 10 Ω of rppd damps it,
and the ripple is now about 29 mV from 450 to 900 MHz at tt. The IP's own decoupling of both supplies in
``spice/catch_step_analog.sp`` uses the same damped branch.

Logic paths longer than half a reference period
-----------------------------------------------
With the buses captured on the falling FREF edge and the words updated on the next rising edge, the edge
search, the ε multiply, the filter and the gain multiply needed about 16 to 17 ns against 10 ns at the slow
corner (Yosys synthesis and OpenSTA on the kit's slow Liberty, before layout, without derate). The logic now
runs on the falling edge throughout, with the proportional gains prepared a cycle ahead, and the integral
takes the registered PHE. The loop delay in ``cs_pkg`` and ``model/gears.py`` describes this timing.

Early realignment on entry to FINE
----------------------------------
R_R was realigned on the edge that applied the preset words, so φ_V still carried the old frequency. PHE sat
at 7 to 22 UI, the fine word reached its rail and lock was lost (``tb_loop``). The realignment now waits until
φ_V reflects the preset words, and the integral is masked until its two inputs are aligned.

Cosimulation hang on wide ports
-------------------------------
The first loop wrapper had one 92-bit input and one 41-bit output port. ngspice stopped at the first logic
event and spun in the Icarus shim. The shim keeps each port's bits in one 32-bit word, so a wider port is
never fully updated. The wrapper ``tb/loop_cosim.sv`` splits its vectors into ports of 32 bits or fewer.

Parameters in behavioural sources
---------------------------------
The behavioural oscillator read its per-code table through brace expressions of subcircuit parameters, and
the coarse frequency came out at 3.07 GHz instead of 900 MHz. Brace expressions in a B-source were
substituted wrongly, and node names that were prefixes of parameter names made it worse. The expressions now
use the parameters by name, without braces, and no port or node name is a prefix of a parameter.
