The transistor loop run at ss and ff
====================================

The whole loop on transistors costs about 8 s of CPU a nanosecond at tt, so the loop bench (``python3
model/corner.py loop``) runs it in two parts. The settling run puts the behavioural oscillator
(``benches/beh_dco.sp``, with the code table, bank steps and carry kicks that ``benches/dco.sp`` reads at the
corner) and the behavioural phase domain around the real logic, and runs 60 reference cycles from the preset with
a 0.25 UI phase error in gear 0. The transistor runs (``benches/loop.sp``) start in lock from the settled words
(section Start in lock), every analog block as transistors and the logic in d_cosim under Icarus, and run 15
reference cycles: the run write, FINE entry, the realignment on cycle 4 and ten cycles after it. ``loop.locked``
is 1 only when the settling run locks, the plain run counts right and holds lock over its last ten cycles
(every PHE under 0.1 UI, CKV within 300 kHz of FCW·FREF, the fine word within ±2 codes), its twin counts right
and corrects a one-code medium step with the right sign, and CKV starts within 1 % of its settled frequency. The
twin's medium word rises by one code at reference cycle 5 (``tb/loop_cosim.sv``), and so does that of a twin on
the behavioural blocks. ``loop.agree_pct`` is the largest difference between the two answers of the fine word
over the next ten cycles, as a percentage of the model's peak. All four runs write the FINE hold bit of CTRL two
cycles before the step, so the medium word can't move inside the window.

Operating point and start at ss
-------------------------------
At ss_125C_1v14 the deck stopped with "Transient op failed, timestep too small", and source stepping ended with
every node at nan. A shunt of 1e12 ohm on every node (``.option rshunt=1e12``) lets the point converge at once,
and KLU failed it again, so the deck keeps the default solver. The point then held ring node a3 at the low rail,
where the ckv buffer's coupling capacitor took its charge, and CKV switched once and then not until 15 ns. Ring
node a3 and the buffer's input are now also held while the point is found, at the means that ``dco.sp`` reads
on the running ring (``start_conditions()`` in ``model/corner.py``).

Run time at ff
--------------
The ff run ran past its 70-minute limit. ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which
rejected a fifth of the points, and ``.option xtrtol=7`` keeps it at 7, saving about a fifth (schematic, tt, ff).

Agreement and spur
------------------
On the first control chain a fine-bank carry cost the ring up to 0.11 UI, and that chain's CI run read an
agreement of 35.0 % and a spur at ff of −32.3 dBc. The quiet chain with clean bank updates
(``doc/failure_jitter.rst``, ``doc/failure_bank_carry.rst``) met both. The spur figures of runs started with a
phase offset were read while the loop still corrected it (``doc/failure_loop_start.rst``).
