#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh   Stock OpenROAD flow on the sequencer, with figures
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/flow}
work=${work:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "no OpenROAD flow in $FLOW_HOME" >&2; exit 1; }

# Fresh work folder, so no stale report can stand for this run
rm -rf "$work"
mkdir -p "$work"
cd "$work"

flow() {
    make -f "$FLOW_HOME/Makefile" \
        FLOW_HOME="$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        LEOTA_ROOT="$root" \
        NUM_CORES=1 \
        "$@" >> "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
}

# ==============================================================================
# Flow, KLayout DRC and slack per corner
# ==============================================================================
flow finish
flow drc
flow run RUN_SCRIPT="$root/flow/slack.tcl" RUN_LOG_NAME_STEM=slack

# ==============================================================================
# Figures
# ==============================================================================
cd "$root"
python3 -m measure.flow "$work"
