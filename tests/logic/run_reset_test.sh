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

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "run_reset_test: iverilog or vvp not found" >&2
    exit 2
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

plusargs=""
if [ -n "$netlist" ]; then
    models=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    for file in "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v"; do
        if [ ! -s "$file" ]; then
            echo "run_reset_test: $file is missing" >&2
            exit 2
        fi
    done
    flags="-gspecify"
    if [ -n "$sdf" ]; then
        if [ ! -s "$sdf" ]; then
            echo "run_reset_test: SDF $sdf is missing" >&2
            exit 2
        fi
        # Icarus's SDF reader needs plain names (tests/logic/plain_names.py says why) and
        # -ginterconnect for the wire delays.
        if ! python3 "$here/plain_names.py" "$netlist" "$sdf" "$work/netlist.v" "$work/delays.sdf"; then
            echo "run_reset_test: cannot make the names plain" >&2
            exit 2
        fi
        netlist=$work/netlist.v
        plusargs="+sdf=$work/delays.sdf"
        flags="-gspecify -ginterconnect"
    fi

    # Icarus 13 reads the timing checks of the cell models and does not run them: a one-flop probe
    # with a clock pulse narrower than the flop's width check shows whether its notifier moves.
    if ! iverilog -g2012 -gspecify -o "$work/probe.vvp" "$here/notifier_probe.sv" \
            -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v" >"$work/probe.log" 2>&1; then
        cat "$work/probe.log" >&2
        echo "run_reset_test: the timing-check probe does not compile" >&2
        exit 2
    fi
    probe=$(vvp -n "$work/probe.vvp" | grep '^timing checks:')
    if [ -z "$probe" ]; then
        echo "run_reset_test: the timing-check probe printed no result" >&2
        exit 2
    fi
    echo "$probe"

    # The kit's library file holds a model that Icarus cannot elaborate (lpflow_bleeder), so the
    # models are read as libraries, from which only the cells that the netlist uses are taken.
    set -- "$netlist" -l "$models/primitives.v" -l "$models/sky130_fd_sc_hd.v"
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

if grep -q 'SDF ERROR' "$work/sim.log"; then
    grep 'SDF ERROR' "$work/sim.log" | head -n 20 >&2
    echo "run_reset_test: the SDF was not annotated in full" >&2
    exit 2
fi
if [ -n "$sdf" ]; then
    echo "SDF timing checks not supported by this simulator: $(grep -c 'TIMINGCHECK not supported' "$work/sim.log")"
fi
grep -E '^(delays|unknown|mismatch):' "$work/sim.log"
echo "$result"
echo "$mismatches"
[ "${mismatches#*= }" -eq 0 ] || exit 1
