#!/usr/bin/env bash
# cal_sar through the stock OpenROAD flow; results under the folder given (default build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)

# Every run starts from synthesis, so nothing of an earlier RTL is reused.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-1}" finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; exit 1; }
