#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log

fail() {
    echo "flow: $*" >&2
    exit 1
}

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[[ -n ${PDK_ROOT:-} ]] || fail "PDK_ROOT is not set"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$work/results/sky130hd/gc_ctrl/base
reports=$work/reports/sky130hd/gc_ctrl/base
logs=$work/logs/sky130hd/gc_ctrl/base

# start from an empty work folder so that no stale result is reported
rm -rf "$work"
mkdir -p "$work"

# run the stock flow one stage at a time
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! "${orfs[@]}" "$stage" >> "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "stage $stage failed, see $log"
    fi
done

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.json"; do
    [[ -f $file ]] || fail "missing $file"
done

# time the routed design at both corners
echo "flow: timing the routed design"
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1 \
    || fail "the timing run failed, see $work/timing.log"
grep '^corner ' "$work/timing.log" | sed 's/^/  /'

read -r setup_slack hold_slack < <(awk '
    $1 == "corner" && $3 == "setup" && $5 == "hold" {
        count++
        if (count == 1 || $4 < setup) setup = $4
        if (count == 1 || $6 < hold) hold = $6
    }
    END { if (count == 2) print setup, hold }' "$work/timing.log")
[[ -n ${setup_slack:-} && -n ${hold_slack:-} ]] || fail "no slack for both corners in $work/timing.log"

# count what the detailed router left
route_violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))' "$logs/5_2_route.json") \
    || fail "no violation count in $logs/5_2_route.json"
reported=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
(( reported == route_violations )) || fail "the router counted $route_violations violations and reported $reported"

echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $route_violations"
