#!/usr/bin/env bash
# Sequencer from RTL to a routed layout, then its violations and slack
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"

flow_dir=$(cd "$(dirname "$0")" && pwd)
output=$(realpath -m "$1")
mkdir -p "$output"

# Yosys abc hangs under a long TMPDIR.
export TMPDIR=/tmp
cores=$(nproc)
if [ "$cores" -gt 4 ]; then
  cores=4
fi
flow=(make -C "$output" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk"
  WORK_HOME="$output" NUM_CORES="$cores")

# Fresh run
for stage in logs objects reports results; do
  rm -rf "$output/$stage/ihp-sg13g2/sequencer"
done
rm -f "$output/figures.txt"

# Stock flow
if ! "${flow[@]}" finish >"$output/flow.log" 2>&1; then
  tail -n 30 "$output/flow.log" >&2
  echo "flow failed, log in $output/flow.log" >&2
  exit 1
fi

# Routed timing
if ! FIGURES_FILE="$output/figures.txt" "${flow[@]}" run RUN_SCRIPT="$flow_dir/timing.tcl" \
  >"$output/timing.log" 2>&1; then
  tail -n 30 "$output/timing.log" >&2
  echo "timing failed, log in $output/timing.log" >&2
  exit 1
fi

# Figures
status=0
for name in route_violations setup_slack_ns hold_slack_ns; do
  line=$(grep -E "^$name = -?[0-9]+(\.[0-9]+)?$" "$output/figures.txt" || true)
  if [ -z "$line" ]; then
    echo "no $name in $output/figures.txt" >&2
    status=1
  else
    echo "$line"
  fi
done
exit "$status"
