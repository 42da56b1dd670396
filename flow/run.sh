#!/usr/bin/env bash
# stock OpenROAD flow on range_select, then slack at both corners and routing violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"

rm -rf "$work"
mkdir -p "$work"
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES="${FLOW_CORES:-2}" > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

export FLOW_RESULTS=$work/results/sky130hd/range_select/base
export FLOW_LOGS=$work/logs/sky130hd/range_select/base
openroad -exit -no_init "$root/flow/report.tcl" > "$work/report.log" 2>&1 || { tail -20 "$work/report.log" >&2; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/report.log"
[ "$(grep -cE '^(setup_slack_ns|hold_slack_ns|violations) = ' "$work/report.log")" -eq 3 ]
