#!/usr/bin/env bash
set -eo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-3}

# sources from the project's rtl list
sources=$(make -s --no-print-directory -C "$root" -f rtl/Makefile.inc --eval 'flow-sources: ; @echo $(RTL_SOURCES)' flow-sources)
test -n "$sources" || { echo "flow: no sources in rtl/Makefile.inc" >&2; exit 1; }
rtl=""
for file in $sources; do rtl="$rtl $root/$file"; done

rm -rf "$work"
mkdir -p "$work"

# stock flow, synthesis to the routed and filled layout
make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_DIR="$root/flow" FLOW_RTL="$rtl" NUM_CORES="$cores" \
  finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; echo "flow: the stock flow failed" >&2; exit 1; }

results=$work/results/ihp-sg13g2/catch_step_ctrl/base

# switching activity of the routed netlist, simulated around the fitted models over a lock and two hops
activity=$work/activity
platform=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$activity"
iverilog -g2012 -I"$root/tb" -I"$root/models" -o "$activity/tb_activity.vvp" "$root/rtl/cs_pkg.sv" \
  "$platform/verilog/sg13g2_stdcell.v" "$results/6_final.v" "$root/models/cs_dco_model.sv" \
  "$root/models/cs_tdc_model.sv" "$root/models/cs_vpa_model.sv" "$root/tb/tb_activity.sv" > "$activity/compile.log" 2>&1 \
  || { tail -n 20 "$activity/compile.log" >&2; echo "flow: the activity bench does not compile" >&2; exit 1; }
(cd "$activity" && vvp -n tb_activity.vvp +vcd=activity.vcd > tb_activity.log) \
  || { cat "$activity/tb_activity.log" >&2; echo "flow: the activity bench failed" >&2; exit 1; }
grep -qx 'failures = 0' "$activity/tb_activity.log" || { cat "$activity/tb_activity.log" >&2; echo "flow: the activity bench failed" >&2; exit 1; }

# timing at each corner, power and area
RESULTS_DIR=$results PLATFORM_DIR=$platform ACTIVITY_VCD=$activity/activity.vcd \
  openroad -no_init -exit "$root/flow/report.tcl" > "$work/report.txt" 2>&1 \
  || { tail -n 20 "$work/report.txt" >&2; echo "flow: the report session failed" >&2; exit 1; }

cd "$root"
python3 -m model.flow_report --report "$work/report.txt" \
  --drc "$work/reports/ihp-sg13g2/catch_step_ctrl/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/catch_step_ctrl/base/5_2_route.log"
