Bank carries
============

The medium and fine cells steer their currents into the ring's starving node ictl or into a dump node held near
ictl's level by an nmos replica of a conducting ring device with a bleed of three coarse cells, which tracks ictl
across the corners. Both switches of a cell are nmos devices, driven from each bit through two paths of matched
delay with a weak cross-coupled pair across the gates, and the medium cells have cascodes biased near 0.8 V.

Cause
-----
The first cells of the quiet chain dumped into vdda through pmos switches, so a cell that turned on brought its
drain from vdda down to ictl and that charge went into the ring. On a scratch bench at tt and coarse code 11
(bias and banks as schematics, extracted ring and coarse DAC) they lost 0.0168 and 0.0205 UI across fine 63 to 64
and back, and 0.0711 and 0.0684 UI across medium 31 to 32 and back, two to three times the design review's
figures (Q3). With the dump on an ideal source at ictl's mean (a diagnostic, not a design) every carry stayed
under 0.002 UI, and a level within about 60 mV of ictl keeps them under 0.005 UI.

Fix
---
The replica sits near the middle of ictl's span (0.560, 0.496 and 0.642 V at tt, ss and ff). The medium carry
also needed the cascodes, equal delays in the two drive paths (a turning-off cell had both switches open for
about 50 ps) and first stages scaled to their loads (bit 5 lagged by about 40 ps). Switches sized to the cells'
currents (0.3 to 4 µm in the medium bank, 0.5 and 1 µm for fine bits 5 and 6) keep the medium step 39 to 40 at ss
near 900 MHz at 2.58 MHz against a 2.60 MHz average, where 0.3 to 2 µm read 10 % low.

Run
---
The dco bench reads both carries in both directions at the lowest coarse code at or above 450 MHz and at the one
nearest 900 MHz. ``model/bank_kick.py`` fits the edges of ring node a3 before and after each update
(``kick_CARRY_ui_codeN``, positive when the ring gains phase), and the rows ``carry_fine`` and ``carry_medium``
hold ``kick_fine_ui`` and ``kick_medium_ui`` to 0.005 UI. ``signoff sim signoff/catch_step.toml dco --samples 0``
on the extracted core read these worst carries:

======  ==================  ===================
corner  fine (UI, code)     medium (UI, code)
======  ==================  ===================
tt      +0.0018, 3          +0.0044, 3
ss      +0.0020, 3          −0.0037, 11
ff      +0.0020, 3          +0.0026, 3
======  ==================  ===================
