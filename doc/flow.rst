Logic through the stock flow
============================

The loop logic, ``catch_step_ctrl``, goes from RTL to a routed and filled layout through the kit's stock
OpenROAD flow (``$FLOW_HOME``, platform ihp-sg13g2) at 50 MHz. It is built with ``NT = 80``, the width of the
TDC word that the analog TDC delivers. Every register of the logic runs on the falling FREF edge, and the
kit has no falling-edge flip-flop, so synthesis maps each one to ``sg13g2_dfrbpq`` behind an inverter on its
clock.

Running the flow
----------------

``make flow`` runs ``flow/run.sh``. One run takes over 46 minutes on two cores, more than the sign-off
run can hold beside the transistor loop, so it is not yet a bench in ``signoff/catch_step.toml`` and its
rows stand in ``signoff/pending``. The script takes the source list from ``rtl/Makefile.inc``, so modules added there are picked up, and then:

#. runs ``$FLOW_HOME/Makefile`` with ``DESIGN_CONFIG=flow/config.mk`` up to ``finish``, with its work folder
   in ``build/flow`` and ``NUM_CORES=2``;
#. runs ``tb_loop`` in Icarus with ``flow/activity.sv`` added, which dumps the logic's ports to a VCD, and
   stops if the testbench reports a failure;
#. reads the routed database, the flow's parasitics and the SDC in one OpenROAD session
   (``flow/report.tcl``), with the slow, fast and typical Liberty views as three corners;
#. reads that report, the detailed router's DRC report and its log with ``model/flow_report.py``, which
   prints the figures. A missing report, section or count, or a line it can't read, ends the bench with an
   error.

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
     - 1, ``-noabc``
     - the generic ABC pass before mapping stalls on the multipliers (below)
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - ABC's buffers are removed, and the resizer buffers what needs it
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.6
     -
   * - ``SKIP_REPORT_METRICS``
     - 1
     - ``flow/report.tcl`` reports the routed design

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

Power is reported at the typical corner (1.20 V, 25 °C) at 50 MHz. The activity of every port of the logic
comes from the VCD of the whole ``tb_loop`` run (1,224 reference cycles of acquisitions at FCW 9.0, 9.37,
13.37 and 18.0, hops, a refused write, loss of lock and a range failure, around ``cs_ckv_model``), read with
``read_vcd``. OpenSTA carries it from the ports and registers through the netlist, and the clock toggles
twice a period. The testbench drives the 80-tap word of the product. The
figure is an estimate from the flow's timer, not a simulation of the layout.

Results
-------

No run has reached the routed layout yet. One run of ``flow/run.sh`` on the RTL of this commit (eight
modules, from ``cs_pkg`` to ``catch_step_ctrl``) was stopped during detailed routing, after 19 minutes of
it, with the first of the router's passes 30 % done and 1,603 violations still open. The figures below come
from ``flow/report.tcl`` on that run's global-routed database (``5_1_grt.odb``), with the flow's
global-route parasitic estimate (``estimate_parasitics -global_routing``) in place of the extracted SPEF and
the same activity. They are layout figures before detailed routing, not sign-off figures. Each slack is taken
with the 5 % derate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - slow (1.08 V, 125 °C)
     - fast (1.32 V, −40 °C)
     - limit
   * - setup slack (ns)
     - −0.036
     - 0.982
     - ≥ 0
   * - hold slack (ns)
     - 0.399
     - 0.105
     - ≥ 0

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - value
     - limit
   * - routing DRC violations after detailed route
     - none yet, the router did not finish
     - 0
   * - antenna violations after global routing (nets)
     - 0
     - 0
   * - logic power at 50 MHz, typical corner (mW), estimate
     - 320 (not credible, see below)
     - stretch, printed only
   * - standard-cell area (µm²) and core utilisation
     - 330,698 and 35 %
     -
   * - core area (µm²)
     - 947,523
     -
   * - instances after placement
     - 28,582
     -

The worst setup path is a bank word (``fine[5]``) at the slow corner. The clock tree takes 1.36 ns to the
register, the register 0.38 ns and its output buffer 0.19 ns, so the word reaches the pin 1.94 ns after the
falling edge against the 1.9 ns left by the 2 ns budget less the uncertainty. The words' paths hold 41
endpoints within 0.1 ns of their limit, and the resizer's repair after global routing did not close them.

The power figure is not credible. OpenSTA annotates the 212 ports from the VCD, but no register, and it
carries the activity through the multipliers as a transition density, which adds up at each exclusive-OR. It
gives 311 mW to combinational logic alone, far above what 28,582 cells can switch at 50 MHz. Register outputs
need their activities from the testbench too, before ``flow.power_mw`` can stand as an estimate.

Runtime
-------

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - step
     - wall time (min)
   * - synthesis
     - 1.6
   * - floorplan
     - 0.3
   * - placement (global placement 3.9)
     - 5.7
   * - clock tree
     - 1.0
   * - global routing (pin access 14.9)
     - 18.7
   * - detailed routing, stopped
     - over 19

The run took over 46 minutes on two cores against an aim of 20, on a machine shared with other runs. Pin
access for the 28,582 instances took 892 s in global routing, and about as long again ahead of detailed
routing. The platform's own tracks were not tried against the ones set here.

Multipliers and the synthesis time
----------------------------------

The logic holds several wide multipliers (gain by α in ``cs_filter``, the gain by 1/P and by the duty, the
reference term, the edge index by 1/P in ``cs_pd`` and ``cs_filter``, the normaliser's product, and FCW by the
inverse of P_ref in ``cs_regs``). They make up most of its area. With the stock settings, Yosys's generic ABC
pass before technology mapping was stopped after running for eight minutes with the speed script and ten with
the area script, on a machine shared with other runs. The flow now skips the generic pass (``-noabc``) and
maps for area, and synthesis takes about 1.5 minutes.
