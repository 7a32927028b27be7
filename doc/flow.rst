Logic through the stock flow
============================

The loop logic, ``catch_step_ctrl``, goes from RTL to a routed and filled layout through the kit's stock
OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) at 50 MHz. It is built with ``NT = 80``, the width of the
TDC word that the analog TDC delivers. Every register of the logic runs on the falling FREF edge. The kit has
no falling-edge flip-flop, so FREF is inverted once, at the root of the logic's clock (``cs_clock_root``,
an ``sg13g2_inv_4``), and the tree is built after that inverter. Every register that the bus, calibration or
the serial unit writes, and calibration as a whole, runs behind a clock gate (``cs_clock_gate``, an
``sg13g2_lgcp_1``), so those registers see no clock edge while they hold. Both cells are instantiated under
``SYNTHESIS`` and modelled in RTL for simulation.

Running the flow
----------------

``make flow`` runs ``flow/run.sh``, and the sign-off run runs it as the command bench ``flow`` in
``signoff/catch_step.toml``, which takes no process corner and is allowed 60 minutes. The script takes the
source list from ``rtl/Makefile.inc`` and then:

#. runs ``$FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk`` up to ``finish``, with its work folder
   in ``build/flow`` and ``NUM_CORES=3`` unless ``NUM_CORES`` is set;
#. simulates the routed netlist (``6_final.v``) with the kit's cell models in Icarus under
   ``tb/tb_activity.sv``, around the fitted DCO, TDC and VPA models, and stops if the testbench reports a
   failure;
#. reads the routed database, the flow's extracted parasitics, the SDC and the simulation's VCD in one
   OpenROAD session (``flow/report.tcl``), with the slow, fast and typical Liberty views as three corners;
#. reads that report, the detailed router's DRC report and its log with ``model/flow_report.py``, which
   prints the figures. A missing report, section or count, a line it can't read, or an activity that does
   not come from the simulation ends the bench with an error.

The sign-off run judges four of the figures that the script prints.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - row
   * - ``flow.setup_slack_ns``
     - ``setup_slack``, the worse of the slow and fast corners, at least 0
   * - ``flow.hold_slack_ns``
     - ``hold_slack``, the worse of the slow and fast corners, at least 0
   * - ``flow.violations``
     - ``route_violations``, the router's DRC count plus the nets over the antenna rule, at most 0
   * - ``flow.power_mw``
     - ``logic_power``, printed only, and with the loop's power the goal ``total_power_mw``, at most 20 mW

Nothing of the flow itself is copied into the project. The flow's ``make lvs`` fails as installed and is not
run. No GDS, DEF or ODB is committed.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - setting
     - value
     - reason
   * - ``CORNERS``
     - slow fast
     - the stock flow repairs one corner unless both are named
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.2 ns, 0.1 ns
     - repair ends with some margin at both corners, and more for hold, since the word registers clock early
       into paths that the tree clocks late
   * - ``PRE_CTS_TCL``
     - ``flow/root_clock.tcl``
     - marks the root inverter do-not-touch, so the stock step ``repair_clock_inverters`` does not clone it
       next to every register
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/word_clock.tcl``
     - the bank word registers get their short clock branch before timing is repaired (below)
   * - ``CTS_ARGS``
     - sink clusters of 8, buffers 100 µm apart, ``sg13g2_buf_4`` and ``sg13g2_buf_8``, no dummy loads
     - the Liberty fanout limit of 8 binds the clock tree too, and at 50 MHz the tree's power counts for more
       than tens of picoseconds of skew
   * - ``MAKE_TRACKS``
     - 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.6 on Metal2, 0.3 on Metal3, 0.05 on Metal4 and Metal5
     - Metal2 takes every via up from the pins, so global routing holds more of it back and sends the longer
       wires up
   * - ``FILL_CELLS``
     - fill cells only
     - no decap cells
   * - ``ABC_AREA``, ``SYNTH_ARGS``
     - 1, ``-booth``
     - map for area, with Booth encoding of the two multipliers
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - ABC's buffers are removed, and the resizer buffers what needs it
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     - with the padding, the cells take 59 % of the core in global placement
   * - ``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``, ``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
     - 2 and 1 sites on each side
     - every pin is on Metal1, so the router needs room beside each cell for the vias up to Metal2
   * - ``GPL_ROUTABILITY_DRIVEN``
     - 1
     - global placement spreads the cells where its route estimate is crowded
   * - ``SKIP_REPORT_METRICS``
     - 1
     - ``flow/report.tcl`` reports the routed design

Clock of the bank words
-----------------------

The balanced tree from the root inverter reaches the registers up to 1.87 ns after the FREF pin at the slow
corner (the gated ones last), which would leave the bank words little of their 2 ns window. ``flow/word_clock.tcl`` runs after the
tree is built. It finds the register behind each of the 42 bank word outputs and feeds their clock pins from
six ``sg13g2_buf_8`` on the root inverter's own net, each placed at the centre of the seven or fewer registers
it drives. The flow's repair then fixes setup and hold with these latencies, which mostly means hold buffers on
the paths from the word registers into the rest of the logic.

Every bank word leaves straight from a register. Bias, trim and tilt used to pass a select between the
calibration's and the registers' values after their registers, so the logic loads each of them into its own
output register with the value that the select would show after the edge.

Constraints
-----------

``flow/constraint.sdc`` defines FREF on ``clk`` with a 20 ns period and 0.1 ns of uncertainty, and applies
a 5 % derate, early and late, to cells and nets. Clocks are propagated after the clock tree is built. Input
delays count from the rising FREF edge at the block's pin, which is where the analog side launches its data,
so the logic's own clock tree adds to each capture as it does on silicon.

.. list-table::
   :header-rows: 1
   :widths: 25 12 12 51

   * - ports
     - min (ns)
     - max (ns)
     - window
   * - ``tdc_q``, ``vpa_sel``
     - 1.5
     - 3.0
     - The flop bank samples at FREF_D, about 2 ns after FREF at tt, and its word moves 0.1 ns later.
       FREF_D is scaled to 1.5 ns at ff and 2.8 ns at ss from the chain's stage delay (18.1, 23.9 and
       33.7 ps in the tdc bench), since its delay line is built like the chain.
   * - ``vpa_q``
     - 1.5
     - 8.0
     - The count latch opens at FREF_D and closes a few gates after CKR, which comes at most 6 ns after
       FREF at 450 MHz. The count settles up to 2 ns after CKR.
   * - ``reg_*``, ``rst_n``
     - 0.0
     - 4.0
     - launched by the host on the rising FREF edge
   * - ``coarse``, ``medium_code``, ``fine``, ``trim``, ``tilt``, ``bias_en``, ``bias_bypass``,
       ``vpa_rst_n``
     - 0.0
     - 8.0 (output)
     - The words leave on the falling edge and must settle at the banks 2 ns later, so the DCO runs on them
       for nearly all of the half period plus FREF_D that the loop delay counts. Each bit is loaded with
       50 fF, the largest binary cell's switches (64 devices of 0.3/0.13 µm and the steering inverter,
       about 25 fF) and about 25 fF of wire.
   * - ``reg_rdata``, ``status``
     - 0.0
     - 4.0 (output)
     - due at the host 6 ns after the falling edge

Both buses are captured on the falling edge, so each input path is timed from the rising FREF edge to the
falling one, over half a period. Inputs are driven by ``sg13g2_buf_2``, and every other output carries 10 fF.
FREF_D at ss and ff is scaled, not measured. A bench that prints the delay line's delay at each corner would
replace the scaling.

Switching activity
------------------

Power is reported at the typical corner (1.20 V, 25 °C) at 50 MHz, from the activity of every pin of the
routed netlist. ``tb/tb_activity.sv`` drives the netlist that the flow wrote, with the kit's Verilog cell
models and no delays, around the DCO, TDC and VPA models with the typical fit. It starts cold at FCW 13.0
(bias, calibration, preset and acquisition) and waits for lock in gear 2. The VCD then covers 250 locked
cycles, a hop to FCW 13.37 with its acquisition and 250 locked cycles, and the hop back with the same, which
is 870 reference cycles in all. ``read_vcd`` annotates each pin from it, and ``model/flow_report.py`` refuses a
report in which fewer than 95 % of the pins take their activity from the VCD, since OpenSTA would otherwise
propagate a default activity through the multipliers, which is how an earlier estimate from the ports alone
reached 320 mW.

The figure is an estimate. The simulation has no delays, so glitches are not counted, and the VCD covers
locked operation and two small hops, not calibration or a hop across the whole range.

Results
-------

The figures below come from the flow bench of the clean-clone CI run of commit ad10ed0 (``make flow`` on
three cores), beside the clean-clone CI run of commit 0640ba6 before the lean logic. They are extracted-layout figures. ``flow/report.tcl`` reads
``6_final.odb`` with the flow's OpenRCX parasitics (``6_final.spef``) and the SDC with its 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - before
     - lean logic
     - limit or target
   * - setup slack, slow / fast (ns)
     - 0.728 / 1.340
     - 0.451 / 1.299
     - ≥ 0
   * - hold slack, slow / fast (ns)
     - 0.343 / 0.078
     - 0.554 / 0.158
     - ≥ 0
   * - routing and antenna violations after detailed routing
     - 0
     - 0
     - 0
   * - cells in the flow's synthesis
     - 23,316 (generic, flattened)
     - 14,638, of them 985 registers and 25 clock gates
     -
   * - routed instances without fill
     - 32,046
     - 15,494
     - 10,000 (target)
   * - registers
     - 1,419
     - 985
     - 700 (target)
   * - standard-cell area (µm²)
     - 377,950
     - 186,226, at 32 % of the core
     -
   * - logic power at 50 MHz, typical, same activity bench, estimate (mW)
     - 11.02
     - 2.48
     - 3 (target)
   * - flow wall time on three cores (min)
     - 30 to 37
     - 10.5
     - 12 (target)

The worst setup path at the slow corner is ``fine[6]`` from its register on the word clock branch to its port,
which it reaches 1.45 ns after the falling FREF edge against 1.9 ns. The balanced tree reaches the registers
0.46 to 1.87 ns after the FREF pin at the slow corner, the word registers first and the gated registers last.
Detailed routing left 2,860, 550, 318 and 0 violations after its passes, the flow gave the nets over the
antenna rule their diodes and routed again (58, 11, 7 and 0), and no violation remained.

The routed logic holds 15,494 instances: 14,638 from synthesis, 213 buffers on the ports, 844 buffers that
the resizer adds for the Liberty fanout limit of 8, the clock tree, and 38 hold buffers. Wire on Metal2,
Metal3, Metal4 and Metal5 came to 205, 280, 102 and 29 mm.

The interleaved calibration counts, their 320-cycle wait and the medium ratio's passes and register came
later. In the clean-clone CI run of commit 573056e synthesis gave 15,993 cells, of them 1,019 registers and 26
clock gates, and the routed logic held 16,854 instances without fill (counted on ``6_final.odb``) on
200,811 µm² at 32 %. The worst setup slack was 0.405 ns at the slow corner and the worst hold slack 0.044 ns at
the fast corner, with no routing or antenna violation, and the logic drew 2.54 mW (estimate).

Power comes from the same session, with the activity of ``tb/tb_activity.sv`` run on the routed netlist
(``6_final.v``), 870 reference cycles in which every pin took its activity from the VCD. It is an
estimate at the typical corner and 50 MHz on the extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - group
     - before (mW)
     - lean logic (mW)
   * - registers
     - 4.21
     - 1.01
   * - combinational
     - 1.04
     - 0.58
   * - clock tree, clock inverters and clock gates
     - 5.62
     - 0.89
   * - total, estimate
     - 10.87
     - 2.48

The "before" column of this table is the first routed run of the logic (``doc/design_failures.rst``), whose
total differs by 0.15 mW from the 11.02 mW of the CI run of commit 0640ba6.

Runtime
-------

The flow's steps in the run above took 9.4 minutes and the bench 10.5 minutes of wall time on three cores,
while the CI run's loop bench kept the other cores busy, against 30.5 to 37.2 minutes before.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - step
     - wall time (min)
   * - synthesis
     - 0.5
   * - floorplan and placement
     - 0.8
   * - clock tree, with the word clock branch and repair
     - 0.3
   * - global routing
     - 0.4
   * - detailed routing (four passes, the antenna repair and a second route)
     - 6.7
   * - fill, GDS, the flow's final report, the activity simulation and ``flow/report.tcl``
     - 1.8

Logic size
----------

Yosys's ``stat`` after a generic synthesis of each module (``read_slang -G NT=80 --top MODULE``,
``synth -flatten -top MODULE`` and ``stat``, cells of Yosys's own library before mapping) gives the split
below. The clock cells count as one cell each, read from the kit's Liberty as black boxes.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - module
     - before (cells)
     - lean logic (cells)
   * - ``cs_filter``
     - 9,969
     - 1,647
   * - ``cs_regs``, with ``cs_serial`` (602)
     - 5,481
     - 3,668
   * - ``cs_pd``
     - 2,674
     - 2,519
   * - ``cs_norm``
     - 2,061
     - 2,001
   * - ``cs_cal``
     - 1,794
     - 1,421
   * - ``cs_aluc``
     - 1,307
     - 1,362
   * - ``cs_seq``
     - 93
     - 98
   * - ``catch_step_ctrl``, generic and flattened
     - 23,316
     - 12,458

Two products of variable words remain, the edge index by 1/P in the PD and the clamped phase or frequency
error by the gain, which the loop needs every cycle. The registers are set by the register map (299 bits
that the host writes), 1/P_ref, 1/P, the gain and the gains at the three calibrated codes (about 100), the PD
and the filter (about 155), the controller (91), calibration (187) and the serial unit (81). Those figures
leave the instances and the registers over the targets of 10,000 and 700 (``signoff/pending``,
``doc/failure_lean_logic.rst``).

Failures met in the flow
------------------------

The lean logic's attempts are in ``doc/failure_lean_logic.rst``. The runs below are those of the logic before
it.

Detailed routing too slow. Three runs did not finish detailed routing, and the fourth finished it in 14.1
minutes with no violation.

.. list-table::
   :header-rows: 1
   :widths: 8 27 30 35

   * - run
     - logic
     - settings
     - detailed routing
   * - 1
     - an earlier RTL of eight modules without the calibration and the sequencer, 28,582 instances
     - no padding, placement not routability-driven, layer adjustment 0.3 on Metal2 to Metal5
     - stopped after 19 minutes, with the first pass 30 % done, and pin access had taken 892 s in global
       routing on a busier machine
   * - 2
     - calibration products by shift and add, Booth encoding, 37,618 cells
     - as run 1
     - not reached, since the run was stopped in global routing once the bank words were found late (below)
   * - 3
     - 38,060 cells, 31,615 instances
     - as run 1
     - 10,699 violations after the first pass (21.7 min) and 5,255 after the second (18.4 min), stopped at 66
       minutes on two cores
   * - 4
     - narrowed datapaths, 33,901 cells, 28,311 instances
     - padding of 2 sites in global and 1 in detailed placement, routability-driven placement, adjustment 0.6
       on Metal2, 0.3 on Metal3 and 0.05 on Metal4 and Metal5
     - 4,577, 723, 514, 16 and 0 violations after passes of 4.8, 4.7, 3.5, 1.1 and under 0.1 minutes, on
       three cores

In the third run the cells abutted. Every pin of the cells is on Metal1, which does not route, so each of its
108,427 vias up from Metal1 landed on Metal2 between the cells. After its first pass Metal2 held 4,299 shorts
and 3,126 spacing violations, with 1,873 places to be checked again, and after the second pass 5,141 of the
5,255 violations were on Metal2. A global route of its clock-tree database put Metal2's demand at only 29 % of
its capacity, so the violations came from crowding at the pins rather than from a lack of tracks. Pin access
alone took about 7 minutes in global routing and as long again ahead of detailed routing.

The fourth run pads each cell apart in placement, places for routability, and holds back more of Metal2 than
of the layers above it in global routing. Pin access took 13 s in global routing and 14 s ahead of detailed
routing. After the first pass Metal2 carried 372 mm of wire against the third run's 469 mm, and Metal4 158 mm
against 52. Its logic is also about a tenth smaller than the third run's, so not all of the gain comes from
the settings. No run has tried the settings one at a time.

Bank words late at the slow corner. With the words taken from the balanced tree, the slow corner missed by
1.07 ns on ``trim[5]`` after the tree was built, since trim passed the calibration's select after its register,
and by 0.19 ns on words straight from a register. The tree's latency of 1.58 ns was the cause. The words now
leave from registers on their own short clock branch (above).

Power from port activity. An estimate of 320 mW came from the ports' activity alone, carried through the
multipliers by OpenSTA as a transition density. The activity of every pin now comes from the simulation of the
routed netlist.
