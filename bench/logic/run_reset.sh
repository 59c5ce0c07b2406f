#!/usr/bin/env bash
# ============================================================================
# run_reset.sh   Icarus reset test of the search logic
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/../.."

build=build/logic/reset
rm -rf "$build"
mkdir -p "$build"

# build
if ! iverilog -g2012 -o "$build/reset.vvp" \
        bench/logic/cal_search_reset_tb.sv rtl/cal_search.sv > "$build/build.log" 2>&1; then
    cat "$build/build.log" >&2
    echo "reset test: Icarus build failed" >&2
    exit 1
fi

# run
if ! vvp -n "$build/reset.vvp" > "$build/run.log" 2>&1; then
    cat "$build/run.log" >&2
    echo "reset test: simulation failed" >&2
    exit 1
fi

grep -v '\$finish called' "$build/run.log"
grep -q '^unknown_outputs = [0-9]' "$build/run.log" || {
    echo "reset test: no unknown-output count printed" >&2
    exit 1
}
