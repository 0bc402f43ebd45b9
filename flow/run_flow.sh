#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
logs=$work/logs/sky130hd/thorncal_cal/base
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# fresh run
rm -rf "$work"
mkdir -p "$work"

# make runs inside the output folder because some steps write into the working directory
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk") \
    > "$work/flow.log" 2>&1; then
  echo "run_flow: the flow failed, see build/flow/flow.log" >&2
  exit 1
fi

python3 flow/read_reports.py "$logs"
