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
Two things put the transistors off the settled words. The dco bench read its code table with a 40 ps step
limit (``doc/failure_dco_bench_time.rst``), while the loop deck runs at 20 ps, which d_cosim's output delay sets. At the settled words (11, 40, 95)
and tt the ring read 900.30, 901.07, 901.60, 901.90 and 901.94 MHz at 40, 30, 20, 10 and 5 ps (scratch runs of
the dco environment), so the table read the ring about 0.15 % slow at the loop's step, 15 fine codes. The ckv
buffer's coupling capacitor also took its charge with ring node a3 at mid-supply, and CKV ran 0.3 % slow for the
first 20 ns while the buffer's input settled.

Fix
---
The loop bench reads the settled words' frequency on transistors at the loop deck's own step
(``benches/start.sp``, CKV over 30 periods from 100 ns), moves the fine word onto FCW·FREF by the bank's fine
step, reads the new words again, and moves the fine word by the step that the two readings give. The
behavioural oscillator of the agreement's twins is scaled to the same frequency. Ring node a3 and the buffer's
input start at the means that ``dco.sp`` reads on the running ring. The plain run starts at zero offset and is
the lock run and the agreement's twin, and the stepped twin shows the correction's sign. At ss the ring still
slowed by 0.03 % from 20 to 80 ns, and a first form that read from 20 ns left the fine word moving by 7 codes
over the window (loop bench at ss_125C_1v14 of commit f665ac1); read from 100 ns, start.sp gave 899.57 MHz at
the words where the loop settled at 899.60 MHz.

Run
---
``signoff sim signoff/catch_step.toml loop`` of commit 4522490 (extracted core). At tt the settled words read
901.59 MHz and the moved ones 900.00 MHz, the realigned PHE stayed at 0 and the fine word at 78 over the last ten
cycles, CKV 34 ppm over FCW·FREF, reference spur −70.8 dBc, deterministic jitter 0.15 ps rms of the noiseless
run. At ss the fine word moved by three codes with one TDC step of the phase error (66 to 69), the largest PHE
was 0.030 UI, and the spur read −59.3 dBc. The agreement read 6.5 % at tt and 10.0 % at ss.
