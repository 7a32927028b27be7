The transistor loop run at ss and ff
====================================

The whole loop on transistors costs about 8 s of CPU a nanosecond at tt, so the loop bench (``python3
model/corner.py loop``) runs it in two parts. The settling run puts the behavioural oscillator
(``benches/beh_dco.sp``, with the code table, bank steps and carry kicks that ``benches/dco.sp`` reads at the
corner) and the behavioural phase domain around the real logic, and runs 60 reference cycles from the preset with
a 0.25 UI phase error in gear 0. The transistor run (``benches/loop.sp``) then runs 18 reference cycles from the
settled words with a 0.25 UI offset, every analog block as transistors and the logic in d_cosim under Icarus.
``loop.locked`` is 1 only when the settling run locks and the transistor run realigns with ten or more cycles
after it, counts right, corrects with the right sign and starts within 1 % of its settled frequency. For
``loop.agree_pct`` the transistor run and a run on the behavioural blocks each get a twin whose medium word rises
by one code at reference cycle 7 (``tb/loop_cosim.sv``). The figure is the largest difference between the two
answers of the fine word over the next twelve cycles, as a percentage of the model's peak. All four runs write
the FINE hold bit of CTRL three cycles before the step, so the medium word can't move inside the window.

Operating point and start at ss
-------------------------------
At ss_125C_1v14 the deck stopped with "Transient op failed, timestep too small", and source stepping ended with
every node at nan. A shunt of 1e12 ohm on every node (``.option rshunt=1e12``) lets the point converge at once,
and KLU failed it again, so the deck keeps the default solver. The point then held ring node a3 at the low rail,
where the ckv buffer's coupling capacitor took its charge, and CKV switched once and then not until 15 ns. Ring
node a3 is now also held at mid-supply while the point is found (``start_conditions()`` in ``model/corner.py``).

Run time at ff
--------------
The ff run ran past its 70-minute limit. ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices, which
rejected a fifth of the points, and ``.option xtrtol=7`` keeps it at 7, saving about a fifth (schematic, tt, ff).

Agreement and spur
------------------
On the first control chain an update across the fine bank's major carry cost the ring up to 0.11 UI, and that
chain's clean-clone CI run read an agreement of 35.0 % and a reference spur at ff of −32.3 dBc. The quiet chain
(``doc/failure_jitter.rst``) with clean bank updates (``doc/failure_bank_carry.rst``) met both in the CI run of
commit 0640ba6 (extracted core), at 2.7, 16.7 and 6.3 % and −51.0, −52.0 and −51.6 dBc at tt, ss and ff, and the
CI run of commit ad10ed0 read 5.7, 14.7 and 10.0 % and −50.1, −51.3 and −50.6 dBc. With the lean logic the fine
word moves on the trace row after the realigned error shows, where the judge reads its kick
(``doc/failure_lean_logic.rst``). The spur search (``loop.spur_any_dbc``) and the deterministic jitter
(``loop.deterministic_jitter_ps``) come from a noiseless transient, and mostly from the loop's own correction of
the offset, still under way in the last ten cycles.
