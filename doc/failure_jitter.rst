Integrated jitter above its row
================================

Failure
-------
The sign-off run gave an integrated jitter of 97.7 ps rms at 900 MHz and tt, 10 kHz to 25 MHz, against the
15 ps of ``jitter`` (model bench, schematic, an estimate). On the data of the model bench run at tt named
below, that estimate gives the same 97.7 ps and −72.5 dBc/Hz at 1 MHz for the free-running ring, against
the plan's −92 dBc/Hz.

How the estimate works
----------------------
``model/noise.py`` runs ``benches/isf.sp`` and ``benches/noise.sp`` at the coarse, medium and fine words that
the preset gives for 900 MHz. The kick run gives the delay of the ring's edges for each femtocoulomb put into
node a1 at 21 or 22 phases of the cycle, and a Fourier fit gives the sensitivity h at twelve bias points.
At each bias point, ``.noise`` gives the current noise into a1 with the three ring nodes held at their levels
of that phase. Noise near the carrier's harmonics adds as power over the cycle and over the three nodes. Slow
noise, which is flicker and any noise of the bias and the DACs that their gate lines pass at the offset,
moves every edge the same way, so it adds in amplitude over the cycle and over the three nodes.

Checks of the estimate
----------------------
Each check below used the data of the model bench at tt (``signoff sim signoff/catch_step.toml model --corner
tt_25C_1v20``, schematic) or runs of the same decks in a private run folder at the same words.

Units and sizes. ``.noise`` gives one-sided densities, and L(f) is half the one-sided phase spectrum, which
``ring_phase_noise`` takes as f0²/(2f²) times the summed terms. The TDC and fine-DAC terms and the
integration were already under test.

Sensitivity against the ring itself. An extra 1 µA into the control node, then into vn and then into vp,
moved the free-running ring by 4.063, 3.766 and 0.370 MHz/µA in transient runs at the preset words of an
earlier model bench run. The sensitivity times the change of the held-point current into a1, summed in
amplitude over the three nodes, predicted 4.098, 3.716 and 0.550 MHz/µA. The sensitivity and the held
points are therefore right in size and sign for slow currents, and the ring is starved from the nmos side.

Combination over the cycle. The estimate added the half cycle where h is positive and the half where it is
negative as power, taking them for pull-down and pull-up devices. A slow change of the control current
feeds both halves, and both speed the ring, so they add in amplitude. The halves now take the sign of the
control current's transfer to a1 at each bias point, which ``noise.sp`` measures with a 1 µA step. On the
same data the jitter rises from 97.7 ps to 108.0 ps. ``isf.sp`` now also runs the ring with the control
current raised and lowered by 1 µA, and the estimate stops unless the sensitivity predicts that gain within
20 % (4.00 against 4.05 MHz/µA in the model bench run at tt).

Phases of the kicks. The kick spacing follows the planned 900 MHz. A ring 1.3 % off puts the kicks on three
phases, and the fit between them predicted −133 MHz/µA against 4.19 MHz/µA measured, which the tuning check
stopped. ``kick_shifts`` now also refuses kicks that leave more than 0.15 of the cycle unread.

Sources by device
-----------------
Each device's noise at 1 MHz was read at every bias point with ``.noise`` and weighted as above (slow part,
amplitude over three nodes for shared devices, power over three for each stage's own devices), on the data of
the model bench at tt:

.. list-table::
   :header-rows: 1

   * - devices
     - share of the free ring's L(1 MHz), dBc/Hz
   * - bias, beta multiplier (xm1, xm3, xm4, xr1), mostly channel and resistor thermal noise
     - −78.0, −78.0, −78.1, −81.1
   * - bias, iref diode and trim mirror (xmu, xmt)
     - −85.4, −87.9
   * - coarse DAC, tilt line (xmtp, xmti, xmtd)
     - −96.1, −96.1, −97.6
   * - ring, control mirror diode and nmos starving source (xmdn, xmns)
     - −92.8, −95.3
   * - ring, stage devices (xmp1, xmn1)
     - −102.8, −105.5
   * - white part, all devices
     - −94.0

The bias cell sets the ring's noise. Every DAC cell mirrors the unit current, so the noise of the beta
multiplier moves the whole control current of about 15 units at 900 MHz in proportion. The 4 pF on iref does
not remove it at 1 MHz. Flicker of the ring's own nodes is not what dominates.

Attempts
--------
Every figure is an estimate at tt on the schematic, from ``benches/isf.sp`` and ``benches/noise.sp`` through
``model/noise.py`` at the words of the model bench run (coarse 11, medium 31, fine 70), with the loop gain of
that run. Where a change moved the ring, the medium code was set to bring it back near 900 MHz, so that the
kicks cover the cycle. Changes to cells owned elsewhere were made on copies in the run folder only.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - jitter (ps)
     - ring L(1 MHz) (dBc/Hz)
     - outcome
   * - 0
     - none, with the combination fixed (model bench)
     - 108.0
     - −71.6
     - reference
   * - 1
     - copy of ``bias``: about 440 kΩ of rhigh (0.5 µm by 150 µm) between the iref diode and the DAC gate
       line, with the 4 pF a pole near 90 kHz
     - 46.3
     - −83.0
     - proposed for ``spice/bias.sp``
   * - 2
     - 1, and a copy of ``dco_coarse_dac``: the same resistor between the tilt diode xmtp and the tilt line,
       with its 2 pF a pole near 180 kHz
     - 39.7
     - −84.6
     - proposed for ``spice/dco_coarse_dac.sp``
   * - 3
     - ring control mirror and nmos starving source at l = 1 µm (xmdn, xmnb, xmns), medium code 39 for
       896 MHz
     - 112.1 alone, 37.2 with 2
     - −71.3 alone, −85.4 with 2
     - not kept, see below
   * - 4
     - the same three at l = 2 µm
     - not read
     - not read
     - not kept, the ring ran 5 % slow at the same words
   * - 5
     - the same three at w = 8 µm, l = 1 µm, four times the gate area at the same w/l
     - 37.6 with 2 (medium code 27 for 901 MHz)
     - −85.3 with 2
     - not kept, see below
   * - 6
     - 1 and 2 with about 1.8 MΩ each (rhigh 600 µm long), poles near 22 kHz and 45 kHz
     - 30.2
     - −85.1
     - proposed in place of 1 and 2
   * - 7
     - 6 with the ring of attempt 5 (medium code 27 for 897 MHz)
     - 28.4
     - −85.6
     - shows what a resized mirror would add
   * - 8
     - 6, and a copy of ``dco_medium_dac``: about 1.8 MΩ of rhigh between the line diode xmpd and the medium
       gate line, with 2 pF of cap_cmim on the line
     - 29.5
     - −85.5
     - proposed for ``spice/dco_medium_dac.sp``, with its kick recovery still to be checked

Attempts 3 and 5 move the ring's gain curve under the coarse cells, which were sized one by one for the
present mirror. On ``benches/dco.sp`` without mismatch (``signoff sim ... dco --samples 0``), attempt 3 gave
a coarse step of 58.5 MHz at ff_m40C_1v26 with the tilt search on its rail at 0, and attempt 5 gave
58.2 MHz, both at cell 2, against the 56 MHz of ``step_max`` and the 55.9 MHz of the present mirror in the
sign-off run. Attempt 3 kept the range at every corner (335 to 1103 MHz at ss_125C_1v14) and both
overlaps. A mirror change therefore needs the coarse cells resized with it, and the ring's sizes stay as they
were.

After attempt 8 the largest shares are the control mirror diode xmdn (−92.9 dBc/Hz) and the nmos starving
source xmns (−95.4), then the coarse DAC (−97.5), and the bias and the medium DAC have fallen to −106.5 and
−105.1. The white part is −94.0 dBc/Hz and gives 8.2 ps in the loop by itself (model bench data with the slow
part set to zero). The slow part must therefore fall by about 7 dB more than in attempt 8. The control mirror
carries the fine word, so a filter there would slow the loop, and the row needs a quieter mirror with the
coarse cells resized to it on top of the filters of attempt 8.

Per node against per device
---------------------------
The estimate took the noise at node a1 as one source at each bias point. Where the devices that feed a1
differ from phase to phase, such as the pmos and the nmos starving paths, it added independent devices in
amplitude and erred high. Summed device by device at 1 MHz, the slow part was −71.8 dBc/Hz against the
estimate's −71.7 on the model bench data, where the bias dominates, but −87.8 against −85.1 after
attempt 2, −88.6 against −85.8 after attempt 6, −89.7 against −86.1 after attempt 7 and −89.3 against
−86.1 after attempt 8. The figures in the sections above are that estimate's.

The model bench now sums the slow part device by device. ``noise.sp`` keeps each instance's contribution
of ``.noise`` (one point per summary) and puts a unit current into each net of the ring cell at 1 MHz, which
gives every device of the ring its signed transfer to a1 from its drain and source; every other instance
reaches the ring only at its control port and takes that port's transfer. A device's own noise adds in
amplitude over the cycle and over the three nodes, a stage device through its images at the other two
stages, and independent devices add in power. The instances must add up to the node's total, so a lost
device stops the bench. The slow part is now each device's whole density at the offset rather than its
excess over the density at the carrier: the banks' cells of the quiet chain reach a1 at 900 MHz almost as
much as at 1 MHz, and the old split left their noise near zero frequency in the white part, in power over
the three nodes. The white part keeps the mean of h² S at the carrier less each device's own share at zero
frequency. ``noise_devices.csv`` in the bench folder lists each device's share. The bench gives the
estimate at every corner; the limits judge it at tt alone.

The quiet chain
---------------
The row is met by a new control chain, not by a ninth filter. The ring is starved from its nmos side alone:
ictl is the common source of the three nmos devices, the pmos devices go straight to vdda, and the banks
sink their currents from ictl with no control mirror between them. The ring's devices and current are five
times the first cut's (about 0.8 mA at 900 MHz and tt), which takes about 5 dB off every thermal term.
Every bank cell is an nmos device in moderate inversion whose gate sits on one unit line, iref, and whose
drain is steered to ictl or to a dump node, so its current never stops (the dump first sat at vdda, and now
near ictl's level, ``doc/failure_bank_carry.rst``). iref is a twelve-unit diode carrying about
0.6 mA, so its own noise is a small share and a switching drain that reaches it through a cell's Cgd is
absorbed within nanoseconds. The diode is fed by the binary trim legs, whose common gate pf is the one
filtered node: 1 Mohm of rppd and 40 pF of cap_cmim put its pole near 4 kHz, and no switched drain reaches
it. A bypass across the resistor, closed by the logic during start-up and calibration, lets pf follow each
trim step at once.

The budget, in picoseconds through the loop at 900 MHz and tt, and the estimate that meets it:

.. list-table::
   :header-rows: 1

   * - term
     - devices
     - budget (ps)
     - share at 1 MHz, free ring (dBc/Hz)
   * - ring, white part
     - stage devices and bank cells at the carrier
     - 4.7
     - see the model bench's ``ring_white_1mhz_estimate_dbc``
   * - slow part, bias cell
     - trim legs, unit diode, filter resistor, beta multiplier behind the filter
     - 10.8 with the banks
     - legs −102.8, unit diode −103.1, resistor −109.5 (with 10 pF)
   * - slow part, banks
     - coarse, medium and fine cells, tilt line
     - (in the line above)
     - coarse −103.6, medium −114.7
   * - slow part, ring
     - stage devices' flicker
     - (in the line above)
     - −115.8
   * - TDC, fine DAC
     - quantisation
     - 1 to 3 each
     - printed by the model bench

The shares above come from the noise bench at tt on the schematic with the filter at 10 pF, codes 12, 29
and 64 (a scratch run of ``model/noise.py`` outside sign-off). With 10 pF the estimate gave 13.3 ps, and the
filtered bias (beta multiplier and resistor) led below 300 kHz. With 40 pF the same run gave 10.2 ps, and
with the trim legs at four times their gate area as well 8.7 ps. The legs were kept at their size, because
their gate leakage across the resistor shifts the unit current by about 0.6 % when the bypass opens, and
four times the area would make that 2.4 %.

A control mirror in strong inversion was compared on the same bench: the banks sink from a pmos diode,
an equal pmos mirror feeds an nmos diode (l = 4 um, gm/I near 6), and an equal nmos device starves the ring.
At the same codes and 900 MHz it gave 14.8 ps against 13.3 ps without it (both with the 10 pF filter), the
four mirror devices taking 35 % of its slow part. At ss, −40 °C and 1.14 V its pmos diode needs 0.9 V at the
top code's current, which leaves the bank cells 0.25 V. The chain without a mirror was taken.

On the extracted ring and coarse DAC, with the codes that the model bench presets for 900 MHz at each corner
and the loop gain it measures there, the estimate gives 10.1 ps at tt, 14.8 ps at ss and 9.9 ps at ff, with
the free ring's L(1 MHz) at −94.1, −90.2 and −94.0 dBc/Hz (runs of ``model/noise.py``'s estimate on the
netlists and codes of the model bench's ``signoff sim`` run, all estimates). The limits judge the figure at
tt alone. The largest shares left at tt are the trim legs' flicker (−100.2 dBc/Hz for the 21 fixed legs at
1 MHz) and the unit diode's (−100.9), and four times the legs' gate area would take about 1.5 ps more off
at the cost of the bypass shift above. The estimate's kicks start 40 ns after the operating point, because the
ring's starving node and the unit line take about that long to settle from it, and with 10 ns only 14 to 18
of the 22 kicks could be read.
