#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
threads=${FLOW_THREADS:-2}

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
    echo "run_flow.sh: FLOW_HOME does not point at an OpenROAD-flow-scripts checkout" >&2
    exit 1
fi
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Every run starts empty, so that no report of an earlier run survives a failed step.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/flow.log"

# Make runs in the work folder, because some steps write into their current folder.
# The log stays out of stdout, where a bench would read its lines as figures.
cd "$work"
if ! make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        NUM_CORES="$threads" \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run_flow.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run_flow.sh: finished in $work" >&2
