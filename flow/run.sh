#!/bin/sh
# Run the stock ORFS flow on the menflat logic
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
cores=${NUM_CORES:-2}

# Clear only the flow's own folders, because the work folder may be a sign-off run folder.
mkdir -p "$work"
rm -rf "$work/objects" "$work/logs" "$work/reports" "$work/results" "$work/timing" "$work/flow.log"

echo "flow: ORFS from $FLOW_HOME into $work on $cores threads"
make -C "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish >"$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow stopped, log $work/flow.log"
  exit 1
}
echo "flow: done, log $work/flow.log"
