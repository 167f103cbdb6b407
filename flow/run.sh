#!/usr/bin/env bash
# ==============================================================================
# run.sh    Stock OpenROAD flow on the trim engine
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# One core, as the machine is shared with the analog benches. The finish
# target stops short of the flow's own LVS, which fails as installed.
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  finish
