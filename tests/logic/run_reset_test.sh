#!/bin/sh
# Usage: tests/logic/run_reset_test.sh [RTL_DIR]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl_dir=${1:-$root/rtl}

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "run_reset_test: iverilog or vvp not found" >&2
    exit 2
fi

set -- "$rtl_dir"/*.sv
if [ ! -f "$1" ]; then
    echo "run_reset_test: no SystemVerilog sources in $rtl_dir" >&2
    exit 2
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -o "$work/reset.vvp" "$@" "$root/tests/logic/reset_tb.sv" >"$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "run_reset_test: compile failed" >&2
    exit 2
fi

vvp -n "$work/reset.vvp" >"$work/sim.log" 2>&1
status=$?
result=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/sim.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$result" ]; then
    cat "$work/sim.log" >&2
    echo "run_reset_test: no result from the simulation" >&2
    exit 2
fi

grep '^unknown:' "$work/sim.log"
echo "$result"
