Transistor run read while it corrected
======================================

Symptom
-------
In the clean-clone CI run of commit ad10ed0 the transistor run started from the settled words with a 0.25 UI
phase offset, and its last ten cycles held the loop's answer to it. At tt the fine word went from 117 to 78 over
cycles 6 to 17 and the phase error from +0.23 to −0.18 UI, so the largest spur up to 25 MHz sat at 7.5 MHz, the
bottom of the search (−35.7 dBc at tt, −34.0 at ff), and the 4.7 to 5.4 ps of deterministic jitter were that
correction. With the offset set to zero the run still drifted: the realigned PHE fell by about 0.02 UI a cycle
and the fine word by 18 codes (scratch run of the same deck at tt, schematic banks, extracted core).

Cause
-----
Two things put the transistors off the settled words. The dco bench reads its code table with a 40 ps step
limit, while the loop deck runs at 20 ps, which d_cosim's output delay sets. At the settled words (11, 40, 95)
and tt the ring read 900.30, 901.07, 901.60, 901.90 and 901.94 MHz at 40, 30, 20, 10 and 5 ps (scratch runs of
the dco environment), so the table reads the ring about 0.15 % slow at the loop's step, 15 fine codes. The ckv
buffer's coupling capacitor also took its charge with ring node a3 at mid-supply, and CKV ran 0.3 % slow for the
first 20 ns while the buffer's input settled. A 25 fF change of the CKV load or 10 fF on the starving node moved
the frequency by less than 0.02 %.

Fix
---
The loop bench reads the settled words' frequency on transistors at the loop deck's own step
(``benches/start.sp``, CKV over 30 periods from 20 ns), moves the fine word onto FCW·FREF and scales the
behavioural oscillator of the agreement's twins by the same ratio. Ring node a3 and the buffer's input start at
the means that ``dco.sp`` reads on the running ring. The plain run starts at zero offset and is the lock run and
the agreement's twin, and the stepped twin shows the correction's sign.

Run
---
``signoff sim signoff/catch_step.toml loop --corner tt_25C_1v20`` of commit f665ac1 (extracted core): start
words read at 901.65 MHz, fine word moved by −18 codes, realigned PHE 0, the fine word within 77 to 79 over the
last ten cycles, largest PHE 0.021 UI, CKV 67 ppm under FCW·FREF, reference spur −67.6 dBc, largest spur up to
25 MHz −71.3 dBc, deterministic jitter 0.22 ps rms of the noiseless run, agreement 6.5 %, start error +0.09 %.
