Drawn oscillator core
=====================

The ring oscillator ``dco_ring`` and the coarse current DAC ``dco_coarse_dac`` are drawn by one klayout.db
script each, ``layout/dco_ring.py`` and ``layout/dco_coarse_dac.py``. ``make layout`` runs both with
``$PYTHON_EXE`` and writes ``build/layout/dco_ring.gds`` and ``build/layout/dco_coarse_dac.gds``, which are
not committed. Every transistor, tie and cap_cmim is a PCell of the kit's SG13_dev library, and the scripts
draw the wiring. Both take their PCell placement, shape and column helpers from ``layout/drawing.py``.
``layout/picture.py CELL`` writes the pictures below from the built GDS.

Floorplan
---------

Both cells use the same plan. The nmos devices sit in a row below a horizontal channel of Metal4 tracks, one
track for each net, and the pmos devices sit in a row above it in one NWell. Each row keeps its gate bars on
one line next to the channel. Drain and source straps run on Metal2 along the far side of each device, and
every gate bar, strap, tie and capacitor plate reaches its net's track by its own Metal3 drop on a 0.6 µm
column grid. The capacitors sit on MIM above the pmos devices, with their top plates brought down through
TopMetal1 and TopVia1 beside the plate. A substrate tie runs under the nmos row and a well tie over the pmos
row. Every port is labelled on its Metal4 track in the top cell.

.. image:: layout_dco_ring.png

In ``dco_ring`` the control mirror is on the left, the three stages are identical and equally spaced in the
middle, and the ckv buffer is on the right. Each node capacitor is placed over its own stage, and the
coupling capacitor to the buffer sits above them. The tracks of the three ring nodes have equal length. a1
and a3 each lie between a supply track and vn or vp, and a2 between vn and vp, so that a1 and a2 carry 20.5
and 20.4 fF of wiring. a3 carries 25.8 fF because it also reaches the coupling capacitor. The tracks of ictl and vbp each lie between
two supply tracks.

.. image:: layout_dco_coarse_dac.png

In ``dco_coarse_dac`` the sixteen cells are interleaved along the pmos row (0, 15, 2, 13, 4, 11, 6, 9, then
8, 7, 10, 5, 12, 3, 14, 1), with the base, tilt input and tilt diode pmos in the middle and a shorted dummy
of the unit geometry at each end. Each cell's pmos dump sits beside it, and its nmos switch below it. The
gate lines iref and nt and the tilt line ti have their own tracks next to the pmos row, each between two
supply tracks, apart from the cells' drains and the codes. The tilt legs (0.5 µm by 8 µm fingers) fill an
array below the switches, one device of up to ten fingers a row. The rows of the diode legs and of the fixed
legs that set 0.85 of the tilt line alternate, around the binary legs in the middle.
Their nets rise on Metal3 spines at the array's left edge. The 2 pF tilt hold capacitor sits above the pmos
row.

Checks and results
------------------

``signoff run signoff/dco_core.toml`` was run on the extracted layouts (capacitance only) at the three
corners of the locked limits.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck, without density and antenna rules)
     - zero errors in both cells
   * - PEX
     - passes; 211 fF of wiring in ``dco_ring``, 1521 fF in ``dco_coarse_dac``
   * - LVS
     - both cells match their schematics less the wire-load estimates (cw...), which
       ``layout/schematic.py`` drops into ``build/layout/CELL.sp``

.. list-table:: Rows on the extracted layouts
   :header-rows: 1

   * - Row
     - Limit
     - tt_25C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - ``ring.unstarved_mhz``
     - at least 2700 MHz
     - 4141
     - 2831
     - 5891
   * - ``coarse_dac.settle_ns``
     - at most 80 ns
     - 34
     - 38
     - 30

``benches/ring.sp`` holds the control line at the supply through a 200 µm pmos, so both starving sources are
fully on, and loads ckv with the first gates of the retimer, accumulator, TDC and output buffer. The ring is
read on its node a3. The ac-coupled ckv buffer is not meant to follow the ring at these frequencies and is
only printed (``ckv_swing_v``). ``benches/coarse_dac.sp`` feeds the DAC from the bias block at mid trim and
tilt code 8, steps the code from c_mid (6) to 15 and back, and loads it with the extracted ring. iout is read
through a zero-volt source as 2 ns averages, so the settling figure has 2 ns steps. The up step is the worse
of the two at every corner (the down step settles within 2 ns). The DAC bench took 2.9 minutes of CPU time at
tt and 3.1 minutes at ff, and the ring bench a few seconds. The settling figures are from a rerun
(``signoff sim signoff/dco_core.toml coarse_dac``) after coarse cells 1 and 2 were narrowed, which took
4.7 minutes of CPU time for the three corners, and the ring figures are from the run before.

Area
----

The area is reported only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - ``dco_ring``
     - 76.3 by 39.4
     - 3002
   * - ``dco_coarse_dac``
     - 134.5 by 169.5
     - 22792

Most of the coarse DAC's area is its tilt-leg array (215 fingers 8 µm long) and the 36 µm tilt hold
capacitor, which sits above the pmos row rather than over the array.

Layout fault
------------

``tests/faults/layout_ring_top_via.patch`` leaves out the TopVia1 of every capacitor in the ring script, so the
node capacitors and the coupling capacitor to the ckv buffer hang on floating top plates. It is a
``[[fault]]`` of ``signoff/dco_core.toml`` that LVS must catch. On schematics without the wire-load capacitors,
LVS fails on the patched copy as it should.

Simulating the extracted core
-----------------------------

The dco, model and loop benches of ``signoff/catch_step.toml`` still simulate the schematics of both cells
with their wire-load estimates. On the extracted cells, an earlier run of ``benches/dco.sp`` took 16.3 minutes
of CPU time at ss and 20.6 at ff, against about 3 on the schematic. To find why, the two netlists that
``signoff extract signoff/dco_core.toml`` writes were put in place of the schematic cells in a 40 ns transient
of the dco deck at tt_25C_1v20, at coarse code 10 with trim 18 and tilt 8, before coarse cells 1 and 2 were narrowed.

.. list-table::
   :header-rows: 1

   * - Figure
     - schematic
     - extracted (capacitance only)
   * - transistors in the dco deck
     - 178
     - 471
   * - transistors in ``dco_ring``
     - 17
     - 95
   * - transistors in ``dco_coarse_dac``
     - 61
     - 276
   * - wiring capacitors in ``dco_coarse_dac``
     - none
     - 426, 219 of them under 0.1 fF
   * - accepted and rejected time points
     - 1036 and 45
     - 1058 and 129
   * - iterations of the operating point
     - 1316
     - 3387, with dynamic gmin stepping
   * - CPU time of the operating point (s)
     - 4.1
     - 20.7
   * - CPU time of the 40 ns transient (s)
     - 8.9
     - 24.4
   * - frequency at code 10 (MHz)
     - 850.6
     - 798.4

The accepted time points hardly change, so the small capacitors do not shrink the time step. The cost is
device evaluation. Matrix loading takes 87 % of the time on the schematic and 93 % on the extraction, 2.2 ms
and 5.6 ms an iteration, about in the ratio of the transistor counts. Magic writes one device for each finger. The
215 tilt legs of ``dco_coarse_dac`` are six devices with a multiplier in the schematic, and the
multi-finger devices of ``dco_ring`` (the control mirror at m=16 and the 16 µm inverters) become 95. The
operating point, which the dco bench solves before each of its runs (nine at tt), also needs 2.6 times as
many iterations.

Drawing each of those devices as one wide finger would bring the counts back to the schematic's, but it
changes the devices. The legs were chosen as equal 0.5 µm by 8 µm units so that their ratios hold, and
narrow devices carry more current than their width says, so a single wide leg would set other tilt ratios
than the schematic. The ring's devices belong to the ring's own sizing. Neither was redrawn, and the benches
of ``signoff/catch_step.toml`` stay on the schematics. With the same codes the extracted core runs 6 % slower at code 10.

The whole dco bench was then run on the extracted cells, without mismatch, from a scratch copy of the
project whose ``signoff/catch_step.toml`` gave both cells their ``layout`` keys (``signoff sim
signoff/catch_step.toml dco --samples 0``). The schematic figures are from the runs without mismatch of
``doc/failure_coarse_mismatch.rst``, with the same bench and cell sizes.

.. list-table::
   :header-rows: 1

   * - Figure at tt_25C_1v20
     - schematic
     - extracted (capacitance only)
   * - trim and tilt codes
     - 18, 8
     - 20, 8
   * - code 0 and code 16 (MHz)
     - 356.8, 1148.4
     - 348.0, 1115.9
   * - coarse step within 450 to 900 MHz (MHz)
     - 46.9 to 50.6
     - 45.8 to 49.8
   * - medium span (coarse steps)
     - 2.81
     - 2.83
   * - fine span (medium steps)
     - 2.64
     - 3.50
   * - unstarved ring (GHz)
     - 4.33
     - 4.18
   * - ring power at 900 MHz (mW)
     - 0.454
     - 0.491
   * - CPU time (minutes)
     - 2.9
     - 9.1

The same run at the other corners gave these figures on the extracted cells.

.. list-table::
   :header-rows: 1

   * - Figure (extracted)
     - ss_125C_1v14
     - ff_m40C_1v26
   * - trim and tilt codes
     - 26, 6
     - 18, 3
   * - code 0 and code 16 (MHz)
     - 388.8, 1184.5
     - 371.8, 1164.7
   * - coarse step within 450 to 900 MHz (MHz)
     - 46.9 to 52.3
     - 47.0 to 52.6
   * - medium span (coarse steps)
     - 2.92
     - 3.20
   * - fine span (medium steps)
     - 3.64
     - 2.88
   * - unstarved ring (GHz)
     - 2.85
     - 5.96
   * - ring power at 900 MHz (mW)
     - 0.464
     - 0.515
   * - CPU time (minutes)
     - 10.3
     - 8.2

The trim takes up the slower extracted ring with two codes at tt and ff and seven at ss, and every row of the
bench holds at the three corners without mismatch. The largest step at ff, 52.6 MHz, is that of cell 5 on
the extraction, where the schematic gives cell 2 at 54.6 MHz. No samples with mismatch were run on the
extraction. At 9.1 minutes a run, the 27 dco runs of a sign-off run alone would take about four hours of CPU
time. The loop bench, whose transistor run already needs over an hour at ff on the schematics, carries the
same extra devices and was not run on the extraction. So the configuration stays on the schematics, and the
extracted runs are kept to this check.
