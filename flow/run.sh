#!/usr/bin/env bash
# ============================================================================
# run.sh                   SAR logic through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
WORK=$ROOT/build/flow
export NUM_CORES=${NUM_CORES:-3}

# Every run starts from an empty folder, so no report of an earlier run is read as this one's
rm -rf "$WORK"
mkdir -p "$WORK"

# make exits 0 with routing violations left, which onager.flow_report counts
cd "$WORK"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "run.sh: the flow failed, see $WORK/flow.log" >&2
    exit 1
fi
