#!/usr/bin/env bash
# ==============================================================================
#  flow.sh   access control through the stock OpenROAD flow
# ==============================================================================

set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Stock flow to a routed, filled layout
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 >flow.log 2>&1; then
    tail -40 flow.log
    exit 1
fi

# Slack and START order at each corner, then the worst of both
for corner in slow fast; do
    FLOW_CORNER=$corner openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"report_$corner.log" 2>&1 \
        || { tail -20 "report_$corner.log"; exit 1; }
done
cat report_slow.log report_fast.log | awk -F' = ' '
    /^(setup_slack|hold_slack|start_lead)_ns_(slow|fast) = / {
        name = $1; sub(/_(slow|fast)$/, "", name)
        if (!(name in worst) || $2 + 0 < worst[name]) worst[name] = $2 + 0
        seen[name]++
    }
    /^route_markers_slow = / { markers = $2; seen["markers"]++ }
    /^antenna_violations_slow = / { antennas = $2; seen["antennas"]++ }
    END {
        if (seen["setup_slack_ns"] != 2 || seen["hold_slack_ns"] != 2 || seen["start_lead_ns"] != 2 ||
            !seen["markers"] || !seen["antennas"]) { print "flow report incomplete" > "/dev/stderr"; exit 1 }
        for (name in worst) printf "%s = %.4f\n", name, worst[name]
        printf "violations = %d\n", markers + antennas
    }'
