#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh - stock OpenROAD flow on the sequencer
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
case "$work/" in
  "$FLOW_HOME"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
esac

# fresh run
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/home"
mkdir -p "$work/home"

# A private HOME keeps the tools away from the user's settings and lets the
# flow run where HOME is empty or unset. Yosys' abc hangs on a long TMPDIR.
export HOME=$work/home
export TMPDIR=/tmp
export GWABS_ROOT=$root
export NUM_CORES=${NUM_CORES:-1}

cd "$work"
make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  finish drc
