#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# seq_flow.sh  Stock OpenROAD flow of the sequencer, slack and violations
# ---------------------------------------------------------------------------
# Usage: flow/seq_flow.sh [WORK_HOME]   (default build/seq_flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/seq_flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"

# ---- flow ----
# Only an earlier run's folder is emptied, never a folder given by mistake.
if [ -d "$work" ] && [ -n "$(ls -A "$work")" ] && [ ! -f "$work/flow.log" ]; then
    echo "seq_flow: $work holds files of no earlier run; not emptied" >&2
    exit 1
fi
rm -rf "$work"
mkdir -p "$work"
log="$work/flow.log"
if ! make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
        >"$log" 2>&1; then
    tail -n 40 "$log"
    echo "seq_flow: the flow failed, log in $log" >&2
    exit 1
fi

# ---- figures ----
python3 "$root/flow/flow_figures.py" \
    "$work/reports/ihp-sg13g2/tgc_seq/base" "$work/logs/ihp-sg13g2/tgc_seq/base"
