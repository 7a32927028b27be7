export DESIGN_NAME = catch_step_ctrl
export DESIGN_NICKNAME = catch_step_ctrl
export PLATFORM = ihp-sg13g2

# sources come from the project's rtl list, passed in by flow/run.sh
export VERILOG_FILES = $(FLOW_RTL)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = NT 80

# 50 MHz leaves ample slack, so map for area, with Booth encoding of the two multipliers
export ABC_AREA = 1
export SYNTH_ARGS = -booth
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, both repaired; the word registers clock early, so hold repair keeps a wider margin
# into the paths they launch
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# ABC's buffers are removed at the floorplan, and the resizer buffers what needs it
export REMOVE_ABC_BUFFERS = 1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Every pin is on Metal1 and every via up lands on Metal2, so the cells are padded apart and placed for
# routability to leave the router room around the pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_ROUTABILITY_DRIVEN = 1

# flow/report.tcl reports the routed design, so the per-stage reports are skipped to save time
export SKIP_REPORT_METRICS = 1

# the root inverter is kept single through CTS, and the bank word registers get a short clock branch after the
# tree is built, with timing repaired after it
export PRE_CTS_TCL = $(FLOW_DIR)/root_clock.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/word_clock.tcl

# Liberty's fanout limit of 8 binds the clock tree too. The tree is built of the kit's smaller buffers and
# without dummy loads, since at 50 MHz its power counts for more than a few tens of picoseconds of skew.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list {sg13g2_buf_4 sg13g2_buf_8} -dont_use_dummy_load

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
