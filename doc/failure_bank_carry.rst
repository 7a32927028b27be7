Bank carries
============

The medium and fine cells steer their currents into the ring's starving node ictl or into a dump node.
The dump is held near ictl's level by an nmos replica of a conducting ring device (gate and drain at vdda,
8 µm by 0.13 µm) with a bleed of three coarse cells, so it tracks ictl over process, supply and temperature
and moves little with the dumped current. Both switches of a cell are nmos devices. Each bit drives them
through two matched paths (an inverter pair for the output switch, a pass gate and an inverter for the dump
switch) with a weak cross-coupled pair across the two gates, so the gates cross together and neither
switch lags the other. The medium cells have cascodes biased near 0.8 V, so what moves at a switch node is
a few femtofarads of diffusion instead of the cells' large drains. A bank update therefore brings almost no
charge into ictl.

The first cells of the quiet chain dumped into vdda through pmos switches. A cell that turned on brought its
drain from vdda down to ictl, about 0.67 V at tt, and that charge went into the ring's node.

Causes
------

Scratch runs separated the causes. Each run held the schematics of the bias, medium and fine banks with
the extracted ring and coarse DAC of the last clean-clone sign-off run, at trim and tilt from that run's dco
bench, with code sources through 1 kohm and 40 fF. The kick is the phase of a straight-line fit to the ring's
edges over 25 to 55 ns after the update, less that of a fit over the 30 ns before it, both taken at the
update instant. The runs marked *diagnostic* replace a part by an ideal source to take it out of the
question, and are not designs.

.. list-table:: Kicks in UI at tt, coarse code 11 (879 MHz)
   :header-rows: 1

   * - run
     - fine 63→64
     - fine 64→63
     - medium 31→32
     - medium 32→31
   * - first cells, dump into vdda
     - −0.0168
     - −0.0205
     - −0.0711
     - −0.0684
   * - no junction area on the cells' drains (diagnostic)
     - −0.0117
     - −0.0155
     - −0.0529
     - −0.0503
   * - code edges of 1 ns
     - −0.0157
     - −0.0187
     - −0.0778
     - −0.0748
   * - nmos dump into a source at ictl's mean, 0.533 V (diagnostic)
     - +0.0018
     - −0.0017
     - −0.0012
     - +0.0009
   * - the same at 0.45 V (diagnostic)
     - +0.0030
     - +0.0009
     - +0.0043
     - +0.0057
   * - the same at 0.62 V (diagnostic)
     - +0.0015
     - −0.0038
     - −0.0060
     - −0.0019

The dump's level sets the carry. The switches' edges do not, and the cells' junctions carry about a
third of the drain charge. The earlier figures of the design review (Q3: −0.008, −0.012 and −0.021 UI)
came from a shorter window and an earlier code, and read the carries two to three times low. A pmos dump
into a node near ictl does not work: a pmos switch cannot pass 0.53 V, the cells' drains fell to a few
millivolts and the carries cost 0.3 to 1.2 UI.

With the dump at ictl's level and ideal complementary gate drive the carries cost under 0.002 UI. A
level within about 60 mV of ictl keeps them under 0.005 UI. ictl's mean moves from 0.595 V at coarse code 3 to
0.533 V at code 11 at tt (0.528 to 0.457 V at ss, 0.681 to 0.625 V at ff), and the replica sits near the
middle of each corner's span (0.560, 0.496 and 0.642 V).

Attempts on the medium carry
----------------------------

The fine carries met 0.005 UI with the first working dump. The medium carry took four designs, and the
switches' widths a fifth change. Every figure below is from the same scratch bench.

1. nmos dump at the replica's level, with one local inverter a bit: medium 31→32 −0.0091 UI and 32→31
   −0.0050 UI at tt code 11. With the switches sized by the cell's current (0.3 to 2 µm) −0.0055 and
   −0.0061 UI, and −0.0054 and −0.0043 UI at ss code 3. The phase is lost within one ring period of the
   update, with no tail.
2. Drivers skewed so that each switch turns on before the other turns off: +0.0012 and +0.0092 UI at tt
   code 11, and +0.0103 and +0.0220 UI at ss code 3. The sign followed the drivers' timing.
3. Cascoded medium cells with one inverter a bit: −0.0040 and −0.0039 UI at tt code 11, but −0.0067 and
   −0.0075 UI at ss code 11. An ammeter in the medium bank's output showed 5 to 6 fC entering ictl within
   200 ps of either carry, and the node voltages showed a gap of about 50 ps in which both switches of a
   turning-off cell were open, because the inverter's output rose after the bit fell.
4. Matched drive paths. With equal delays the gap went, and what was left changed sign with the carry's
   direction (−0.0051 and +0.0058 UI at the worst corner): bit 5 lagged the other bits by about 40 ps,
   because one first-stage size drove a second stage six times larger. Scaling the first stages to their
   loads removed it, and every carry read under 0.0041 UI in magnitude at the six points.

The switches of that design were 0.3 to 2 µm, narrower than the cells' currents asked at ss near 900 MHz,
where ictl is lowest. Reading the medium bank's average step (medium 0 to 63) against single steps at ss and
code 11 showed 39 to 40 at 2.29 MHz against 2.56 MHz, 10 % low, which made the loop's answer to a medium step
smaller on transistors than on the model. The fine bank's switches were all 0.3 µm wide, and its carry at ss
went backwards (63 to 64 at −10 kHz against a 90 kHz average step) because the 64-unit cell's drain sat
lowest. The committed cells take switches sized to the cells' currents (0.3 to 4 µm in the medium bank,
0.5 and 1 µm for fine bits 5 and 6) with the drivers scaled to them. At ss and code 11 the medium step 39 to
40 then reads 2.58 MHz against a 2.60 MHz average, and fine 63 to 64 reads 72 kHz against 90 kHz (85 against
95 kHz at tt). The carries on the same scratch bench:

.. list-table::
   :header-rows: 1

   * - corner, code
     - fine 63→64
     - fine 64→63
     - medium 31→32
     - medium 32→31
   * - tt, 3
     - +0.0020
     - −0.0009
     - +0.0009
     - +0.0032
   * - tt, 11
     - +0.0003
     - −0.0014
     - −0.0016
     - +0.0012
   * - ss, 3
     - +0.0014
     - +0.0005
     - +0.0012
     - +0.0046
   * - ss, 11
     - +0.0004
     - −0.0016
     - −0.0036
     - +0.0002
   * - ff, 3
     - +0.0023
     - −0.0003
     - −0.0005
     - +0.0027
   * - ff, 11
     - +0.0024
     - −0.0015
     - −0.0003
     - +0.0012

The tt 3 and ff rows are from the same medium bank with the fine bank's upper switches still at 0.3 µm.

Narrower switches for bits 4 and 5 do not help. At ss and code 11 a 1.2 µm switch for bit 5 dropped the
cell's drain out of saturation and the carry's step fell from 2.85 MHz to 0.19 MHz.

The dco bench prints the carries at every corner on the extracted ring and coarse DAC (``kick_fine_ui`` and
``kick_medium_ui``), and the rows ``carry_fine`` and ``carry_medium`` of ``signoff/catch_step.toml`` hold
them to 0.005 UI.

Measurement
-----------

The dco bench reads every carry at two coarse codes, the lowest at or above 450 MHz and the one nearest
900 MHz (chosen from the last coarse step, because the code above has not been read when the sweep reaches
it). There the sweep sets medium 31 and fine 63 and then steps fine 63 to 64, fine 64 to 63, medium 31 to
32 and medium 32 to 31. Each setting waits ``settle_lines`` (25 ns, five time constants of the unit line)
and is read for about 20 ring periods. The run writes each record (``kick_codeN.txt``: the ring node a3, pf
and vdda) and the update instants (``kick_updates.txt``) into its folder, and the banks return to mid-scale
with the next coarse step.

``model/bank_kick.py`` is the bench's post script. Around each update it finds the rising crossings of a3 at
mid-swing, fits a straight line of edge index against time to the edges before the update and to those of
the window after it, and takes the second line less the first at the update instant, in UI, positive when
the ring gains phase. pf's 40 pF capacitor returns to vdda, so pf follows the supply, and a charge that
reached the filter would show as a shift of pf less vdda, which the filter would pay out over tens of
microseconds.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - meaning
   * - ``kick_CARRY_ui_codeN``
     - UI
     - signed cost of one update at coarse code N
   * - ``f_before_CARRY_mhz_codeN``, ``f_after_CARRY_mhz_codeN``
     - MHz
     - settled frequency in the windows before and after it
   * - ``pf_shift_CARRY_uv_codeN``, ``pf_vdda_shift_CARRY_uv_codeN``
     - µV
     - shift of pf, and of pf less vdda, between the two windows' means
   * - ``kick_fine_ui``, ``kick_medium_ui``
     - UI
     - largest magnitude over both directions and both codes

CARRY is ``fine_up`` (63 to 64), ``fine_down``, ``medium_up`` (31 to 32) or ``medium_down``. The records add
about 20 % to the bench's CPU time. The bench changes codes while the transient is stopped, and a stop and
resume with no code change moved the ring's phase by at most 0.0005 UI at 895 MHz (a scratch copy of the
schematic tt run with the updates' ``alter`` lines removed), which bounds the reading's own error.

The behavioural oscillator of the loop bench takes the four signed kicks at the code nearest 900 MHz
(``kick_parameters()`` in ``model/corner.py``) as the phase for each rise or fall of fb6 and mb5, applied as
a frequency impulse. ``tests/test_beh_dco.py`` runs it alone in ngspice across both carries in both
directions and reads each kick back within 10 %.

With the first cells, the bench read these kicks (``signoff sim signoff/catch_step.toml dco --samples 0``,
schematic at tt and extracted core at every corner):

.. list-table::
   :header-rows: 1

   * - corner, source
     - code (MHz)
     - fine up
     - fine down
     - medium up
     - medium down
   * - tt, schematic
     - 3 (498.2)
     - −0.0160
     - −0.0200
     - −0.0656
     - −0.0673
   * - tt, schematic
     - 11 (897.9)
     - −0.0152
     - −0.0183
     - −0.0609
     - −0.0583
   * - tt, extracted core
     - 11 (882.4)
     - −0.0168
     - −0.0207
     - −0.0704
     - −0.0686
   * - ss, extracted core
     - 3 (498.4)
     - −0.0206
     - −0.0239
     - −0.0790
     - −0.0807
   * - ff, extracted core
     - 12 (914.4)
     - −0.0174
     - −0.0204
     - −0.0708
     - −0.0686

pf less vdda moved by at most 0.12 µV across any update, so no carry reaches the filter.

With the committed cells (same command, extracted core):

.. list-table::
   :header-rows: 1

   * - corner
     - code (MHz)
     - fine up
     - fine down
     - medium up
     - medium down
   * - tt
     - 3 (476.6)
     - +0.0018
     - +0.0000
     - +0.0007
     - +0.0044
   * - tt
     - 11 (872.9)
     - +0.0005
     - −0.0013
     - −0.0012
     - +0.0009
   * - ss
     - 3 (482.9)
     - +0.0020
     - +0.0003
     - +0.0015
     - +0.0035
   * - ss
     - 11 (879.8)
     - −0.0003
     - −0.0016
     - −0.0037
     - −0.0005
   * - ff
     - 3 (461.2)
     - +0.0020
     - −0.0001
     - −0.0001
     - +0.0026
   * - ff
     - 12 (909.6)
     - +0.0008
     - −0.0012
     - −0.0006
     - +0.0002

Every fine carry steps the right way: fine 63 to 64 raises the frequency by 86, 68 and 98 kHz at the code
nearest 900 MHz at tt, ss and ff, against average fine steps of about 95, 90 and 100 kHz there.
