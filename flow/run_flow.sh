#!/usr/bin/env bash
# ============================================================================
# run_flow.sh   place and route cal_search, report slack and violations
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

cores=$(nproc)
if [ "$cores" -gt 4 ]; then
    cores=4
fi

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
if ! make -C "$FLOW_HOME" --no-print-directory \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$cores" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/cal_search/base
logs=$work/logs/sky130hd/cal_search/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" \
            "$logs/6_report.json"; do
    if [ ! -f "$file" ]; then
        echo "flow: $file is missing" >&2
        exit 1
    fi
done

# ----------------------------------------------------------------------------
# Timing and antenna check on the final database
# ----------------------------------------------------------------------------
# The routed database is timed again with the project's own SDC, so the
# derate and port delays are exactly those written there.
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

cat > "$work/report.tcl" <<TCL
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_sdc $root/flow/cal_search.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
    puts "slack \$corner [sta::worst_slack -max -corner \$corner] [sta::worst_slack -min -corner \$corner]"
}
puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
puts "antenna_nets = [check_antennas]"
TCL

if ! openroad -no_init -no_splash -exit "$work/report.tcl" > "$work/report.log" 2>&1; then
    cat "$work/report.log" >&2
    echo "flow: timing report failed" >&2
    exit 1
fi

setup=$(sed -n 's/^setup_slack_ns = //p' "$work/report.log")
hold=$(sed -n 's/^hold_slack_ns = //p' "$work/report.log")
antenna=$(sed -n 's/^antenna_nets = //p' "$work/report.log")
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
      "$logs/5_2_route.json")

if [ -z "$setup" ] || [ -z "$hold" ] || [ -z "$antenna" ] || [ -z "$drc" ]; then
    cat "$work/report.log" >&2
    echo "flow: a figure is missing from the reports" >&2
    exit 1
fi

# ----------------------------------------------------------------------------
# Area and cell count of the routed block
# ----------------------------------------------------------------------------
# The cell count is the flow's standard-cell instance count at finish, which
# takes in the tap cells and leaves out the fillers.
if ! size=$(python3 - "$logs/6_report.json" <<'PY'
import json
import sys

metrics = json.load(open(sys.argv[1]))
area_key = "finish__design__core__area"
cells_key = "finish__design__instance__count__stdcell"
missing = [key for key in (area_key, cells_key) if key not in metrics]
if missing:
    sys.exit(sys.argv[1] + " has no " + ", ".join(missing))
print("%.2f %d" % (metrics[area_key], metrics[cells_key]))
PY
); then
    echo "flow: core area or cell count is missing from the finish report" >&2
    exit 1
fi
read -r area cells <<< "$size"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
echo "area_um2 = $area"
echo "cells = $cells"
