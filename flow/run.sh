#!/usr/bin/env bash
# Sutiva sequencer through the stock OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}
cores=$(nproc)
if (( cores > 4 )); then cores=4; fi

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: sutiva_sequencer on ihp-sg13g2, $cores cores, work folder build/flow"

# Run each stage up to routing and its final report
# The flow's own LVS step is not run, because it fails as installed.
start=$(date +%s)
for stage in synth floorplan place cts route finish; do
  stage_start=$(date +%s)
  if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES="$cores" "$stage" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: stage $stage failed, see build/flow/flow.log" >&2
    exit 1
  fi
  echo "flow: $stage done in $(( $(date +%s) - stage_start )) s"
done
echo "flow: finished in $(( $(date +%s) - start )) s"

# Report leakage at each corner from the final database
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    RUN_SCRIPT="$root/flow/idle_power.tcl" RUN_LOG_NAME_STEM=6_idle_power run >> "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: power report failed, see build/flow/flow.log" >&2
  exit 1
fi
echo "flow: leakage reported at each corner"

# Print slack, violations and idle current
design=ihp-sg13g2/sutiva_sequencer/base
python3 "$root/flow/flow_figures.py" "$work/reports/$design" "$work/results/$design" \
  "$work/logs/$design"
