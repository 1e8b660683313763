#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_flow.sh    Loop logic through the stock ORFS flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cores=${NUM_CORES:-2}
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# Start from nothing, because make follows the sources but not the settings.
for stage in logs objects reports results; do
  rm -rf "$work/$stage/sky130hd/aegdel_logic"
done

# ------------------------------------------------------------------------------
# Synthesis to routed layout
# ------------------------------------------------------------------------------
# The make lvs target of this installation fails, and the logic needs no LVS,
# so the run stops at finish.
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  AEGDEL_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  finish

# ------------------------------------------------------------------------------
# Switching activity
# ------------------------------------------------------------------------------
# The routed netlist runs the reset bench in Icarus, whose decisions walk the
# cold start through its search, then into standby and out. Power is taken
# from this activity, because vectorless propagation through the code
# arithmetic gave about seven times as much.

results=$work/results/sky130hd/aegdel_logic/base
reports=$work/reports/sky130hd/aegdel_logic/base
logs=$work/logs/sky130hd/aegdel_logic/base
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
activity=$work/activity
mkdir -p "$activity"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o "$activity/netlist_reset.vvp" \
  -s logic_reset_tb -s activity_dump \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" \
  "$root/tb/logic_reset_tb.sv" "$root/tb/activity_dump.sv"
(cd "$activity" && vvp -n netlist_reset.vvp > "$logs/7_activity.log")
tail -n 1 "$logs/7_activity.log" | grep -qx "BENCH PASS"

# ------------------------------------------------------------------------------
# Corner reports
# ------------------------------------------------------------------------------

liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow:ss_n40C_1v60 fast:ff_n40C_1v95 typical:tt_025C_1v80; do
  name=${corner%%:*}
  CORNER_NAME=$name \
  CORNER_LIBERTY=$liberty/sky130_fd_sc_hd__${corner#*:}.lib \
  RESULTS_DIR=$results \
  ACTIVITY_VCD=$activity/activity.vcd \
  REPORT_FILE=$reports/7_corner_$name.rpt \
    openroad -no_init -no_splash -threads "$cores" -exit "$root/flow/corner_report.tcl" \
    > "$logs/7_corner_$name.log" 2>&1
done
