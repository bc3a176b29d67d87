#!/usr/bin/env bash
# ============================================================================
# run.sh                  Calibration logic through the stock flow
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${HAZEL_FLOW_DIR:-$root/build/flow/orfs}

# Yosys's abc can hang under a long TMPDIR, so the flow gets /tmp.
export TMPDIR=/tmp
export HAZEL_ROOT=$root

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${HAZEL_FLOW_CORES:-2}" finish
