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

Both cells use the same plan. Devices sit in rows, each row with its gate bars on one line next to a channel
of horizontal Metal4 tracks, and every gate bar, strap, tie and capacitor plate reaches its net's track by its
own Metal3 drop on a 0.6 µm column grid. Drain and source straps run on Metal2 on the far side of each device.
Where a row's sources all go to one net, the source straps join a wide Metal2 bus instead of dropping to a
track. The capacitors are cap_cmim PCells with their top plates brought down through TopMetal1 and TopVia1
beside the plate. Every port is labelled in the top cell, on its Metal4 track or on its Metal2 bus.
``layout/drawing.py`` holds the device, row, bus, capacitor and track helpers that both scripts use.

.. image:: layout_dco_ring.png

In ``dco_ring`` the three stages are identical and 9.6 µm apart: a pmos of ten 8 µm fingers over an nmos of
ten 4 µm fingers, each device with two drain drops to its node's track. The nmos sources sit on ictl, a bus of
stacked Metal2, Metal3 and Metal4 about 2.5 µm wide under the nmos row, so the ring's current never runs
through a single via. The pmos sources sit on a Metal2 bus on the well tie. Each 5 µm by 6.6 µm node
capacitor lies over its own stage, and the coupling capacitor to the ckv buffer lies above the well tie. The
tracks of the three nodes run the same length, and each lies between one vdda and one vss track. bin lies
between two vss tracks. The ckv buffer is on the right.

.. image:: layout_dco_coarse_dac.png

In ``dco_coarse_dac`` the cells sit in one nmos row, one 2 µm finger per device, in the order 0, 15, 2, 13,
4, 11, 6, 9, then the tilt input, the base device and the nt diode, then 8, 7, 10, 5, 12, 3, 14, 1, so that
the cells of each code lie around the centre. Each cell's part on the tilt line stands beside its part on the
unit line; cells 0 to 5 have a shorted dummy there instead, and a shorted dummy ends the row on each side. The
widths of the cells are one table, ``CELLS``, at the top of the script. Every cell is drawn in a slot
11.4 µm tall, 15 % over the widest cell, and its straps sit at fixed heights, so a width can change by that
much without moving anything else.

The gate lines iref, nt and tp run in a channel under the row, each between two vss tracks, and the cells'
gate bars face that channel. The drains d_k leave on the other side of the row and rise past a vss rail with
a substrate tie to the switches, so no drain wire crosses or runs beside a gate line's track. iout is a Metal2
bus 3 µm wide under the nmos switches, between the vss rail and the switches. The pmos switches sit over the
nmos switches with their sources on a Metal2 bus on the well tie, and the codes and drains meet between them
in a packed channel. The tilt generator (the pmos legs and the nmos switches on tilt0 to tilt3) is at the
right end of the row, away from the cells. The 26 µm tilt line capacitor lies over the left cells, so its vss
plate covers them.

Checks and results
------------------

``signoff run signoff/dco_core.toml --only drc,lvs,pex`` gives the first three rows for the present drawing.
The bench rows below it are from ``signoff sim signoff/dco_core.toml ring coarse_dac --corner CORNER`` on
the present drawing, one run a corner.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC (kit KLayout deck, without density and antenna rules)
     - zero errors in both cells
   * - PEX
     - passes; 160.5 fF of wiring in ``dco_ring``, 449.3 fF in ``dco_coarse_dac``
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
     - 6850
     - 4753
     - 9581
   * - ``coarse_dac.settle_ns``
     - at most 80 ns
     - 4
     - 52
     - 4

``benches/ring.sp`` pulls the ring's starving node ictl to vss through a 400 µm nmos, as if every bank cell
were fully on, and loads ckv with the first gates of the retimer, accumulator, TDC and output buffer. The
ring is read on its node a3. The ac-coupled ckv buffer is not meant to follow the ring at these frequencies
and is only printed (``ckv_swing_v``). The extracted ring runs faster than its schematic (3990 MHz at ss in a
schematic run), because its drawn diffusions are shared and the schematic's junction estimate is not.
``benches/coarse_dac.sp`` feeds the DAC from the bias block at mid trim and tilt code 8, steps the code from
c_mid (6) to 15 and back, and loads it with the extracted ring, whose starving node it sinks from. iout is read
through a zero-volt source over two whole ring periods every 2 ns, so the settling figure has 2 ns steps.
The up step is the worse of the two at every corner (the down step settles within 2 ns). At ss the up step
leaves a tail of about 4 % of a unit step for about 50 ns, not yet traced to its cause.

Area
----

The area is reported only.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Area (µm²)
   * - ``dco_ring``
     - 46.3 by 37.9
     - 1753
   * - ``dco_coarse_dac``
     - 195.1 by 37.4
     - 7293

Layout fault
------------

``tests/faults/layout_ring_top_via.patch`` makes the ring script erase every TopVia1 before it writes the
cell, so the node capacitors and the coupling capacitor to the ckv buffer hang on floating top plates. It is a
``[[fault]]`` of ``signoff/dco_core.toml`` that LVS must catch. On schematics without the wire-load capacitors,
LVS fails on the patched copy as it should.

Simulating the extracted core
-----------------------------

The dco, model and loop benches of ``signoff/catch_step.toml`` simulate both drawn cells from their
extraction (capacitance only). ``make extracted`` has ``signoff extract signoff/dco_core.toml`` write
``build/extracted/CELL.spice`` for each cell, and ``layout/reduce_netlist.py`` then merges its parallel
fingers into ``build/reduced/CELL.spice``, which the cells' ``extracted`` keys name. Both cells are matched
against ``build/layout/CELL.sp``, their schematics without the wire-load estimates. The other analog cells
stay on their schematics. Each bench run's ``cells.spice`` shows the reduced extraction of the two drawn cells,
while signoff's own table labels the catch_step figures "schematic" because that configuration is of kind
models.

Magic writes one device for each finger. To see what that costs, the two netlists that ``signoff extract``
writes were put in place of the schematic cells in a 40 ns transient of the dco deck at tt_25C_1v20, at
coarse code 10 with trim 18 and tilt 8, before coarse cells 1 and 2 were narrowed.

.. list-table::
   :header-rows: 1

   * - Figure
     - schematic
     - extracted, fingers apart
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

The accepted time points hardly change, so the small capacitors do not shrink the time step. The cost is
device evaluation. Matrix loading takes 87 % of the time on the schematic and 93 % on the extraction, 2.2 ms
and 5.6 ms an iteration, about in the ratio of the transistor counts. Whole dco runs on the unreduced
extraction, without mismatch, took 9.1, 10.3 and 8.2 minutes of CPU time at tt, ss and ff.

``layout/reduce_netlist.py`` merges transistors that are exactly in parallel, with the same model, gate and
bulk, the same source and drain in either order, and equal sizes and junctions, into one device whose m is
their count. Capacitors and the other elements are kept as they are. On the first cut's drawing it took the
91 transistors of ``dco_ring`` to 25 and the 275 of ``dco_coarse_dac`` to 69. On the present drawing it takes
the 67 transistors of ``dco_ring`` to 18 and the 118 of ``dco_coarse_dac`` (eight of them shorted dummies) to
81. A finger at the end of a row has an unshared outer junction, so its areas differ from its neighbours'
and it stays a device of its own. The coarse cells are single fingers of different widths, so they stay
apart too.

Benches on the extraction
-------------------------

``signoff sim signoff/catch_step.toml dco --corner CORNER -j 3 --out /work/runs/extract-dco-CORNER`` ran the
bench as sign-off runs it, nominal and eight mismatch samples, at each corner, on the reduced extraction.
The step rows take the eight samples, and the other rows the nominal run.

.. list-table::
   :header-rows: 1

   * - Row or figure (dco bench, extracted)
     - Limit
     - tt_25C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - ``range_low``, code 0 (MHz)
     - at most 450
     - 353.8
     - 378.2
     - 371.8
   * - ``range_high``, code 16 (MHz)
     - at least 900
     - 1133.5
     - 1160.3
     - 1164.1
   * - ``overlap_medium`` (coarse steps)
     - at least 2
     - 2.79
     - 2.90
     - 3.25
   * - ``overlap_fine`` (medium steps)
     - at least 2
     - 3.14
     - 3.70
     - 2.87
   * - ``step_min``, least of eight samples (MHz)
     - at least 44
     - 44.56, sample 2
     - 46.32, sample 3
     - 45.57, sample 8
   * - ``step_max``, largest of eight samples (MHz)
     - at most 56
     - 50.63, sample 3
     - 50.82, sample 2
     - 53.55, sample 8
   * - coarse step within 450 to 900 MHz, nominal (MHz)
     - 
     - 45.3 to 50.5
     - 46.6 to 50.1
     - 47.0 to 52.7
   * - trim code, nominal and samples
     - 
     - 21, 19 to 23
     - 24, 23 to 26
     - 18, 16 to 20
   * - tilt code, nominal and samples
     - 
     - 8, 7 to 9
     - 7, 7 to 8
     - 3, 3 to 5
   * - CPU time of the nine runs (minutes)
     - 
     - 59.0
     - 55.9
     - 53.1

Every row of the bench is met at the three corners. A run took 6.6, 6.2 and 5.9 minutes of CPU time at
tt, ss and ff, against 2.9, 2.7 and 4.7 on the schematics, so the 27 dco runs of a sign-off run take about
2.8 hours of CPU time against about 1.5. The machine was shared with other runs.

The least step at tt is that of cell 2, from code 2 to code 3, in the nominal run and in every sample, 44.6
to 46.2 MHz where the other cells give 46.6 to 50.6 MHz. Cell 2 was narrowed by 4 % so that its step at ff
stays under the ceiling on the schematic, and on the extraction it leaves 0.56 MHz to the floor at tt. At ss
the least step is that of cell 6, the first tilted cell, 46.3 to 47.8 MHz. At ff the least step is that of
cell 3 in six samples and of cell 6 in two, 45.6 to 47.5 MHz, and the largest is that of cell 5 in every
sample, 51.2 to 53.6 MHz. That leaves 2.4 MHz to the ceiling, where cell 2 left 0.25 MHz on the schematic.

The model bench ran on the extraction at each corner (``signoff sim signoff/catch_step.toml model --corner
CORNER -j 1 --out /work/runs/extract-model-CORNER``). It met every row but ``jitter``, which is judged at tt
only and stays open (``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - Figure (model bench, extracted)
     - Limit
     - tt_25C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - fine-gear bandwidth, 450 and 900 MHz (MHz)
     - 0.75 to 1.25
     - 0.90, 0.97
     - 0.94, 0.93
     - 1.03, 0.99
   * - fine-gear peaking, 450 and 900 MHz (dB)
     - at most 2
     - 0.80, 0.76
     - 0.77, 0.78
     - 0.73, 0.75
   * - hop up and down, within 300 kHz (µs)
     - at most 3 (1.5 stretch)
     - 0.70, 0.96
     - 0.90, 0.96
     - 1.10, 1.08
   * - integrated jitter at 900 MHz, estimate (ps)
     - at most 15
     - 99.5
     - 
     - 
   * - free ring L(1 MHz) (dBc/Hz)
     - 
     - −72.8
     - 
     - 
   * - CPU time (minutes)
     - 
     - 9.6
     - 8.0
     - 6.5

On the schematics the last whole sign-off run gave 0.91 to 1.08 MHz of bandwidth, hops of 0.50 to 1.02 µs,
and 114.8 ps of jitter with the free ring at −71.6 dBc/Hz at 1 MHz.

The loop bench ran on the extraction at tt only (``signoff sim signoff/catch_step.toml loop --corner
tt_25C_1v20 -j 2 --out /work/runs/extract-loop-tt_25C_1v20``). It took 44 minutes of wall time and 74.7 of CPU
time, most of it the transistor run and its stepped twin side by side, about 35 minutes each. The table
below is that run, before the medium dump and the settling run's length changed.

.. list-table::
   :header-rows: 1

   * - Figure at tt_25C_1v20 (loop bench)
     - Limit
     - schematic, last whole sign-off run
     - extracted
   * - ``lock_typical`` and ``lock`` (``loop.locked``)
     - 1
     - 1
     - 1
   * - settling run, locked after (ns)
     - 
     - 120
     - 120
   * - start error of the transistor run (%)
     - within ±1
     - −0.30
     - −0.43
   * - reference spur at 900 MHz (dBc)
     - at most −35
     - −47.5
     - −42.2
   * - power at 900 MHz, both supplies (mW)
     - at most 20 (12 stretch)
     - 1.74
     - 1.80
   * - ``agree``, fine word's answer to a medium step against the model (%)
     - at most 20
     - 37.2
     - 44.2

Every row of the loop bench is met at tt on the extraction but ``agree``, which stays open as on the
schematics (``signoff/pending``).

The whole sign-off run of the first chain's clean-clone CI run then ran every bench of
``signoff/catch_step.toml`` on the extraction at the three corners. Every row was met there but ``jitter``,
``agree`` and ``spur`` at ff (−32.3 dBc against −35), where the transistor run's fine word cycled across the
fine bank's major carry. All three went on the pending list, and the quiet chain with its clean bank updates
met them in the CI run of commit 0640ba6 (``doc/failure_loop_corners.rst``).
