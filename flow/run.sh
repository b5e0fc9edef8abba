#!/bin/bash
# ============================================================================
# run.sh    stock ORFS flow of the four-slice logic, then its figures
# ============================================================================

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
reports=$work/reports/sky130hd/padtrim_logic/base
export TMPDIR=/tmp

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2; exit 1; }
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "flow: sky130A is not under PDK_ROOT" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

# The flow's own output stays in its log, so that only the figures reach stdout
flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@" \
        >> "$work/flow.log" 2>&1 || {
        tail -40 "$work/flow.log" >&2
        echo "flow: make $* failed, log in $work/flow.log" >&2
        exit 1
    }
}

flow finish
flow drc

cd "$root"
python3 -m measure.flow "$reports"
