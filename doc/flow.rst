Logic through the stock flow
============================

The loop logic, ``catch_step_ctrl``, goes from RTL to a routed and filled layout through the kit's stock
OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) at 50 MHz. It is built with ``NT = 80``, the width of the
TDC word that the analog TDC delivers. Every register of the logic runs on the falling FREF edge, and the
kit has no falling-edge flip-flop, so each one is an ``sg13g2_dfrbpq`` behind its own inverter on the clock.

Running the flow
----------------

``make flow`` runs ``flow/run.sh``. Detailed routing has not yet finished in a time that the sign-off run can
hold (below), so the flow is not a bench in ``signoff/catch_step.toml`` and its rows stand in
``signoff/pending``. The script takes the source list from ``rtl/Makefile.inc`` and then:

#. runs ``$FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk`` up to ``finish``, with its work folder
   in ``build/flow`` and ``NUM_CORES=2``;
#. simulates the routed netlist (``6_final.v``) with the kit's cell models in Icarus under
   ``tb/tb_activity.sv``, around the fitted DCO, TDC and VPA models, and stops if the testbench reports a
   failure;
#. reads the routed database, the flow's extracted parasitics, the SDC and the simulation's VCD in one
   OpenROAD session (``flow/report.tcl``), with the slow, fast and typical Liberty views as three corners;
#. reads that report, the detailed router's DRC report and its log with ``model/flow_report.py``, which
   prints the figures. A missing report, section or count, a line it can't read, or an activity that does
   not come from the simulation ends the bench with an error.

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
     - 0.1 ns
     - repair ends with some margin at both corners
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/word_clock.tcl``
     - the bank word registers get their short clock branch before timing is repaired (below)
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 µm
     - the Liberty fanout limit of 8 binds the clock tree too
   * - ``MAKE_TRACKS``
     - 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - ``FASTROUTE_TCL``
     - layer adjustment 0.3
     - shorter routing
   * - ``FILL_CELLS``
     - fill cells only
     - no decap cells
   * - ``ABC_AREA``, ``SYNTH_ARGS``
     - 1, ``-noabc -booth``
     - the generic ABC pass before mapping stalls on the multipliers, and Booth encoding maps them smaller
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - ABC's buffers are removed, and the resizer buffers what needs it
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     -
   * - ``SKIP_REPORT_METRICS``
     - 1
     - ``flow/report.tcl`` reports the routed design

Clock of the bank words
-----------------------

The balanced tree that the flow builds for the 1,419 registers is nine to ten buffers deep and reaches them
about 1.58 ns after the FREF pin at the slow corner, which leaves the bank words no room in their 2 ns window.
``flow/word_clock.tcl`` runs after the tree is built. It finds the register behind each of the 41 bank word
outputs, and feeds their clock inverters from six ``sg13g2_buf_8`` on the clock port's own net, each placed at
the centre of the seven or fewer inverters it drives. The flow's repair then fixes setup and hold with these
latencies, which mostly means hold buffers on the paths from the word registers into the rest of the logic.

Every bank word leaves straight from a register. Bias, trim and tilt used to pass a select between the
calibration's and the registers' values after their registers, so the logic now loads each of them into its
own output register with the value that the select would show after the edge.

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
   * - ``coarse``, ``medium_code``, ``fine``, ``trim``, ``tilt``, ``bias_en``, ``vpa_rst_n``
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

No run has reached the routed layout yet. The last run of ``flow/run.sh`` on the RTL of this commit
(38,060 cells in synthesis, 31,615 instances in placement) was stopped during detailed routing, after the
router's second pass. The slacks below come from ``flow/report.tcl``'s checks on that run's global-routed
database (``5_1_grt.odb`` with its route guides), with the flow's global-route parasitic estimate
(``estimate_parasitics -global_routing``) in place of the extracted SPEF, and the 5 % derate. They are layout
figures before detailed routing, not sign-off figures. The flow's own repair after global routing, on its own
estimate, ended with 0.064 ns of setup slack (``reg_rdata[9]``) and 0.103 ns of hold slack.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, −40 °C)
     - limit
   * - setup slack (ns)
     - 0.107
     - 0.771
     - ≥ 0
   * - hold slack (ns)
     - 0.290
     - −0.012
     - ≥ 0

The hold miss at fast runs from ``medium_code[3]``, whose register sits on the word clock branch 0.73 ns
behind the pin, to ``words_previous[10]`` on the tree, 1.30 ns behind it. The flow's repair padded such paths
but, on its own estimate, saw this one 0.103 ns clear. At the slow corner the branch reaches its registers in
about 1.1 ns against the tree's 1.6 ns.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - routing violations after the router's first pass
     - 10,699
     - 0
   * - routing violations after its second pass
     - 5,255
     - 0
   * - antenna violations after global routing (nets)
     - 0
     - 0
   * - standard-cell area (µm²) and core utilisation after global routing and repair
     - 401,920 and 36 %
     -
   * - core area (µm²)
     - 1,105,147
     -

Power comes from the same session and database, with the activity of ``tb/tb_activity.sv`` run on the
netlist written from ``5_1_grt.odb`` (35,500 cells with the clock tree and the repair's buffers). Every one of
its 107,842 pins took its activity from the VCD, and the netlist locked and hopped on the same cycles as the
RTL. It is an estimate at the typical corner, 50 MHz, with global-route parasitics.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - group
     - power (mW)
   * - registers
     - 4.25
   * - combinational
     - 1.29
   * - clock tree and clock inverters
     - 5.06
   * - total, estimate
     - 10.6

The first pass left 10,699 violations: 4,299 shorts and 3,126 spacing violations on Metal2, and 1,873 to be
checked again on Metal2. After the second pass, 5,141 of the 5,255 were still on Metal2. After the first pass,
Metal2 and Metal3 carried 469 and 463 mm of the 995 mm of wire, Metal4 and Metal5 only 52 and 11 mm. Every pin
of the cells is on Metal1, which does not route, so each of the 108,427 vias up from Metal1 lands on Metal2. A
global route of the clock-tree database with the flow's settings puts Metal2's demand at only 29 % of its
capacity, so the violations are crowding around the pins rather than a lack of tracks. The same global route
with an adjustment of 0.6 on Metal2 and 0.05 on Metal4 and Metal5 moved about a third of Metal2's demand to
Metal4 (61,487 to 41,946, and 5,760 to 24,836 on Metal4). Detailed routing with that setting has not been run.

Runtime
-------

The last run, on two cores of a machine that other runs kept at a load of about 9 on 8 cores:

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - step
     - wall time (min)
   * - synthesis
     - 1.8
   * - floorplan
     - 0.2
   * - placement (global placement 3.0)
     - 4.5
   * - clock tree, with the word clock branch and repair
     - 1.1
   * - global routing (pin access 7.4)
     - 9.8
   * - detailed routing, pin access
     - about 7
   * - detailed routing, first pass
     - 21.7
   * - detailed routing, second pass
     - 18.4, stopped after it

The run was stopped after 66 minutes and about 120 minutes of CPU, of which the router's two passes took 40.8
and 36.3. With 5,255 violations left, the passes that follow would each take several more minutes, so the
whole flow needs well over an hour against the 45 minutes that the sign-off run can give it.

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
``flow/config.mk``). No placement or routing was run on the narrowed logic.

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

Detailed routing too slow. Three runs have not finished detailed routing. The first, on an earlier RTL of
eight modules without the calibration and the sequencer (28,582 instances), was stopped during detailed
routing after 19 minutes of it, with the first of the router's passes 30 % done. Its pin access took 892 s in
global routing and about as long again ahead of detailed routing, on a busier machine than the later runs.
The second, with the calibration's products formed by shift and add and Booth encoding (37,618 cells in
synthesis), was stopped in global routing once the bank words were found late (below). The third is the run
of the results above, stopped after two passes of the router with 5,255 violations left, nearly all on
Metal2 around the cells' pins. The next step is a larger global-route adjustment on Metal2 than on the upper
layers, which the analysis above supports but no detailed route has tested.

Bank words late at the slow corner. With the words taken from the balanced tree, the slow corner missed by
1.07 ns on ``trim[5]`` after the tree was built, since trim passed the calibration's select after its register,
and by 0.19 ns on words straight from a register. The tree's latency of 1.58 ns was the cause. The words now
leave from registers on their own short clock branch (above).

Power from port activity. An estimate of 320 mW came from the ports' activity alone, carried through the
multipliers by OpenSTA as a transition density. The activity of every pin now comes from the simulation of the
routed netlist.
