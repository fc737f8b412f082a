#!/bin/sh
# Usage: tests/logic/run_reset_test.sh [RTL_DIR]
#        tests/logic/run_reset_test.sh --netlist NETLIST [--sdf SDF]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/logic

netlist=""
sdf=""
rtl_dir=$root/rtl
case "${1:-}" in
    --netlist)
        netlist=${2:-}
        if [ "${3:-}" = "--sdf" ]; then sdf=${4:-}; fi ;;
    "") ;;
    *) rtl_dir=$1 ;;
esac

tool=run_reset_test
. "$here/gate_sim.sh"
gate_require_simulator || exit 2

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

plusargs=""
if [ -n "$netlist" ]; then
    gate_prepare "$netlist" "$sdf" || exit 2
    plusargs=$gate_plusargs
    flags=$gate_flags
    gate_probe || exit 2

    # The kit's library file holds a model that Icarus cannot elaborate (lpflow_bleeder), so the
    # models are read as libraries, from which only the cells that the netlist uses are taken.
    set -- "$gate_netlist" -l "$gate_models/primitives.v" -l "$gate_models/sky130_fd_sc_hd.v"
else
    set -- "$rtl_dir"/*.sv
    if [ ! -f "$1" ]; then
        echo "run_reset_test: no SystemVerilog sources in $rtl_dir" >&2
        exit 2
    fi
    flags=""
fi

if ! iverilog -g2012 $flags -o "$work/reset.vvp" "$@" "$here/reset_tb.sv" >"$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "run_reset_test: compile failed" >&2
    exit 2
fi

vvp -n "$work/reset.vvp" $plusargs >"$work/sim.log" 2>&1
status=$?
result=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$work/sim.log" | tail -n 1)
mismatches=$(grep -E '^stopped_clock_mismatches = [0-9]+$' "$work/sim.log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$result" ] || [ -z "$mismatches" ]; then
    cat "$work/sim.log" >&2
    echo "run_reset_test: no result from the simulation" >&2
    exit 2
fi

gate_check_sdf "$work/sim.log" || exit 2
if [ -n "$sdf" ]; then
    echo "SDF timing checks not supported by this simulator: $(grep -c 'TIMINGCHECK not supported' "$work/sim.log")"
fi
grep -E '^(delays|unknown|mismatch):' "$work/sim.log"
echo "$result"
echo "$mismatches"
[ "${mismatches#*= }" -eq 0 ] || exit 1
