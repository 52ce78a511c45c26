#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME does not name the OpenROAD flow}"
root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow=(make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run")

# FRESH RUN
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/figures.txt"

# STOCK FLOW
if ! "${flow[@]}" >"$run/flow.log" 2>&1; then
    tail -n 20 "$run/flow.log" >&2
    echo "flow: the OpenROAD flow failed, see $run/flow.log" >&2
    exit 1
fi

# FINAL DESIGN AT EACH CORNER
# The figures file is written only once every figure has been read.
if ! "${flow[@]}" run RUN_SCRIPT="$root/flow/final_timing.tcl" RUN_LOG_NAME_STEM=final_timing \
        >"$run/final_timing.log" 2>&1 || [ ! -s "$run/figures.txt" ]; then
    tail -n 20 "$run/final_timing.log" >&2
    echo "flow: no figures from the final design, see $run/final_timing.log" >&2
    exit 1
fi
cat "$run/figures.txt"
