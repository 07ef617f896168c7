#!/usr/bin/env bash
# Usage: flow/run_flow.sh [--keep] [make target]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

keep=0
if [ "${1:-}" = "--keep" ]; then
  keep=1
  shift
fi
target=${1:-$work/logs/sky130hd/lovpod_ctrl/base/6_report.log}

# A fresh run every time, unless asked to go on from the stages already made
if [ $keep = 0 ]; then
  rm -rf "$work"
fi
mkdir -p "$work"

export LOVPOD_ROOT=$root
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$target"
