#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

for tool in openroad yosys signoff; do
    command -v "$tool" >/dev/null || { echo "flow: missing tool $tool" >&2; exit 1; }
done
test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

export TOMVARA_ROOT=$root
export SIGNOFF_SDC
SIGNOFF_SDC=$(dirname "$(dirname "$(readlink -f "$(command -v signoff)")")")/sdc.tcl
test -f "$SIGNOFF_SDC" || { echo "flow: no $SIGNOFF_SDC" >&2; exit 1; }

# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_THREADS:-1}" finish
