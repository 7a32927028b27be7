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

The balanced tree from the root inverter reaches the registers about 0.8 ns after the FREF pin at the slow
corner, which would leave the bank words little of their 2 ns window. ``flow/word_clock.tcl`` runs after the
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
is 874 reference cycles in all. ``read_vcd`` annotates each pin from it, and ``model/flow_report.py`` refuses a
report in which fewer than 95 % of the pins take their activity from the VCD, since OpenSTA would otherwise
propagate a default activity through the multipliers, which is how an earlier estimate from the ports alone
reached 320 mW.

The figure is an estimate. The simulation has no delays, so glitches are not counted, and the VCD covers
locked operation and two small hops, not calibration or a hop across the whole range.

Results
-------

The figures below come from ``make flow`` on the RTL of this commit, on three cores (33,901 cells in
synthesis, 28,311 instances in global placement, 32,046 in the routed layout without its fill). They are
extracted-layout figures. ``flow/report.tcl`` reads ``6_final.odb`` with the flow's OpenRCX parasitics
(``6_final.spef``) and the SDC with its 5 % derate. A second run of the same commit through
``signoff sim signoff/catch_step.toml flow --corner tt_25C_1v20`` wrote the same report, figure for figure,
and the sign-off tool found the rows ``setup_slack``, ``hold_slack`` and ``route_violations`` met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, −40 °C)
     - limit
   * - setup slack (ns)
     - 0.924
     - 1.451
     - ≥ 0
   * - hold slack (ns)
     - 0.309
     - 0.073
     - ≥ 0

The worst setup path at both corners is a bank word from its register on the word clock branch to its port.
At the slow corner ``medium_code[4]`` reaches the pin 0.98 ns after the falling FREF edge, against the
1.9 ns that the output delay and the uncertainty leave it. The worst hold path at the fast corner runs inside
the calibration, from ``high_lower[9]`` to ``step_high[0]``. The flow's repair after the clock tree left it at
its margin of 0.100 ns on the placement estimate, and the routed parasitics take 27 ps off it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - routing violations after the router's passes
     - 4,577, 723, 514, 16, 0
     -
   * - routing violations after detailed routing
     - 0
     - 0
   * - antenna violations after detailed routing (nets)
     - 0
     - 0
   * - standard-cell area (µm²) and core utilisation
     - 370,276 and 37 %
     -
   * - core area (µm²)
     - 997,281
     -
   * - wire (mm) on Metal2, Metal3, Metal4 and Metal5
     - 367, 521, 159 and 22
     -

The first route left one net over the antenna rule. The flow gave it a diode and routed again, and
``check_antennas`` then found no net and no pin in violation.

Power comes from the same session, with the activity of ``tb/tb_activity.sv`` run on the routed netlist
(``6_final.v``). The netlist reached acquisition after 7,026 cycles, locked after 57 and hopped in 58 and 56
cycles, as the RTL does, and 96,965 of its 96,967 pins took their activity from the VCD. It is an estimate
at the typical corner and 50 MHz on the extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - group
     - power (mW)
   * - registers
     - 4.21
   * - combinational
     - 1.04
   * - clock tree and clock inverters
     - 5.62
   * - total, estimate
     - 10.87

With the loop's 1.68 to 1.85 mW at its three corners (the transistor loop of the first control chain on the
schematics),
the IP takes about 12.7 mW against the goal of 20 mW.

Runtime
-------

The run above, on three cores of a machine that other runs kept at a load of 5 to 7 on 8 cores, took
30.5 minutes of wall time and 64.4 minutes of CPU. The flow's own steps took 26.8 minutes of it.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - step
     - wall time (min)
   * - synthesis
     - 1.1
   * - floorplan
     - 0.2
   * - placement (global placement 2.2)
     - 3.6
   * - clock tree, with the word clock branch and repair
     - 0.8
   * - global routing (pin access 0.2)
     - 1.9
   * - detailed routing (the router's five passes 14.1, then the antenna repair and a second route)
     - 17.4
   * - fill, GDS and the flow's final report
     - 1.9
   * - activity simulation, ``flow/report.tcl`` and ``model/flow_report.py``
     - 3.6

The second run, through ``signoff sim`` on the same three cores while other runs kept the machine at a
load of about 10, took 37.2 minutes of wall time and 74.7 minutes of CPU, 18.1 of them in the router's
passes. The bench is allowed 60 minutes, which leaves room for a sign-off run that keeps the machine busier.

Logic size
----------

The multipliers set the size of the logic. Yosys's ``stat`` after a generic synthesis of each module (cells of
Yosys's own library, before mapping) gives the split below, and the flow's own synthesis the totals.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - module
     - before (cells)
     - now (cells)
   * - ``cs_filter`` (gain by α, by 1/P, by the duty and by the reference fraction, edge index by 1/P)
     - 12,394
     - 12,394
   * - ``cs_regs`` (FCW by 1/P_ref, the step interpolation, two dividers)
     - 7,160
     - 7,169
   * - ``cs_cal`` (P_ref and the high step, the duty divider)
     - 4,732
     - 2,613
   * - ``cs_pd`` (edge search, elapsed time by 1/P)
     - 4,540
     - 4,540
   * - ``cs_norm`` (error by the gain)
     - 2,501
     - 2,501
   * - ``cs_aluc``
     - 2,078
     - 2,078
   * - ``catch_step_ctrl`` in the flow's synthesis, mapped to the kit's cells
     - 42,477
     - 38,060

Calibration now forms P_ref and the step at c_hi by shift and add, a bit a cycle while the duty divider runs,
which takes longer than either product, and loads them when the divider ends, so the results reach the
registers on the same cycle as before. Booth encoding in synthesis takes the rest. Every product left in the
filter, the normaliser, the PD and the registers is needed on the cycle after its operands change, because
a gear shift, a hop or a divider's result can move them while the loop tracks. The traces of ``tb_catch_step`` and
``tb_loop`` (every output, the read bus and the filter's output, each reference edge) were compared before and
after these changes and are identical.

The datapaths were then narrowed to the ranges of their words. The filter forms gain by α and the phase error
by α and ρ as sums of shifts, one for each set bit of the coefficients in ``rtl/cs_pkg.sv``, and the carry
joins the count difference in a single product. The step interpolation picks one of its six weights as a sum
of shifts. The PD finds the first rising and falling transitions with a tree of pairs in place of a prefix and
an encoder. The gain enters the filter and the normaliser saturated at 1,024 fine codes per FCW unit (a coarse
step of 0.5 FCW units or more), 1/P enters the filter and the PD saturated under 1/16 per stage (a CKV period
of 16 stages or more), and 1/P_ref enters the product for RECIP saturated under 1/256 per stage (a reference
period of 256 stages or more). The words on the bus keep their widths. The counts below come from Yosys 0.69
with ``read_slang -G NT=80 --top MODULE``, ``synth -flatten -top MODULE`` and ``stat`` on each module, which
counts fewer cells than the table above, and from the flow's synthesis step alone (``make ... synth`` with
``flow/config.mk``). The run in Results is on the narrowed logic.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - module
     - before narrowing (cells)
     - after narrowing (cells)
   * - ``cs_filter``
     - 11,157
     - 9,969
   * - ``cs_regs``
     - 6,051
     - 5,468
   * - ``cs_pd``
     - 3,379
     - 2,674
   * - ``cs_norm``
     - 2,136
     - 2,055
   * - ``cs_cal``
     - 1,794
     - 1,794
   * - ``cs_aluc``
     - 1,295
     - 1,295
   * - ``cs_seq``
     - 75
     - 75
   * - ``catch_step_ctrl``, generic and flattened
     - 25,744
     - 23,227
   * - ``catch_step_ctrl`` in the flow's synthesis, mapped to the kit's cells
     - 38,060 (442,903 µm²)
     - 33,901 (399,968 µm²)

Before and after, ``tb_catch_step`` (79,933 clock edges) and ``tb_loop`` (2,451) give identical traces of
every output, the read bus and the filter's output on both clock edges, and ``make rtl-test``,
``make logic-bench`` and ``make logic-reset`` pass. The logic stays far above a few thousand cells. Seven
products of two variable words remain at the full width of their operands, namely gain by 1/P, by the duty
and by the reference fraction, the error by the gain, the FCW by 1/P_ref, and the edge index by 1/P in the PD
and again by the scaled 1/P in the filter. Each is needed on the cycle after its operands change, and any
narrower operand would change a trace within the ranges above.

Failures met in the flow
------------------------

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
