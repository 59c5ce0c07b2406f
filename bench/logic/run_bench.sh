#!/usr/bin/env bash
# ============================================================================
# run_bench.sh   build and run the Verilator search bench
# ============================================================================
set -euo pipefail

cd "$(dirname "$0")/../.."

build=build/logic/bench
rm -rf "$build"
mkdir -p "$build"

# loop table from the model's nominal parameters
if ! python3 -m model loop-table --out "$build/loop.txt" > "$build/table.log" 2>&1; then
    cat "$build/table.log" >&2
    echo "logic bench: the model did not write the loop table" >&2
    exit 1
fi

# build
if ! verilator --binary --timing --timescale 1ns/1ps \
        --x-assign unique --x-initial unique \
        --top-module cal_search_tb --Mdir "$build/obj" --build-jobs 2 \
        bench/logic/cal_search_tb.sv rtl/cal_search.sv > "$build/build.log" 2>&1; then
    cat "$build/build.log" >&2
    echo "logic bench: Verilator build failed" >&2
    exit 1
fi

# run with fixed seeds
# Flops start from seeded random values rather than Verilator's zeros, so a
# flop left out of reset is not hidden by a zero start.
if ! "$build/obj/Vcal_search_tb" +verilator+quiet +verilator+seed+11 \
        +verilator+rand+reset+2 +loop_table="$build/loop.txt" > "$build/run.log" 2>&1; then
    cat "$build/run.log" >&2
    echo "logic bench: simulation failed" >&2
    exit 1
fi

grep -v 'Verilog \$finish' "$build/run.log"
grep -q '^failures = [0-9]' "$build/run.log" || {
    echo "logic bench: no failure count printed" >&2
    exit 1
}
