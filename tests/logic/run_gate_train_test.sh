#!/bin/sh
# Usage: tests/logic/run_gate_train_test.sh --netlist NETLIST --sdf SDF [--traces DIR]
#        tests/logic/run_gate_train_test.sh --rtl RTL_DIR [--traces DIR]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/logic
tool=run_gate_train_test

netlist=""
sdf=""
device_rtl=""
traces=""
while [ $# -gt 0 ]; do
    if [ $# -lt 2 ]; then
        echo "$tool: $1 needs a value" >&2
        exit 2
    fi
    case "$1" in
        --netlist) netlist=${2:-} ;;
        --sdf) sdf=${2:-} ;;
        --rtl) device_rtl=${2:-} ;;
        --traces) traces=${2:-} ;;
        *) echo "$tool: unknown argument $1" >&2; exit 2 ;;
    esac
    shift 2
done
if [ -n "$netlist" ] && [ -z "$sdf" ]; then
    echo "$tool: --netlist needs --sdf" >&2
    exit 2
fi
if [ -z "$netlist" ] && [ -z "$device_rtl" ]; then
    echo "$tool: give --netlist and --sdf, or --rtl" >&2
    exit 2
fi

. "$here/gate_sim.sh"
gate_require_simulator || exit 2
if ! command -v python3 >/dev/null 2>&1; then
    echo "$tool: python3 not found" >&2
    exit 2
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
if [ -z "$traces" ]; then
    traces=$work
elif ! mkdir -p "$traces"; then
    echo "$tool: cannot make $traces" >&2
    exit 2
fi

# run NAME PLUSARGS...: one simulation, its log in $work/NAME.log and its CPU seconds in $work/NAME.cpu
run() {
    name=$1
    shift
    python3 -c 'import os, subprocess, sys
code = subprocess.run(sys.argv[2:]).returncode
times = os.times()
open(sys.argv[1], "w").write(f"{times.children_user + times.children_system:.1f}\n")
sys.exit(code)' "$work/$name.cpu" vvp -n "$work/$name.vvp" "$@" >"$work/$name.log" 2>&1
    code=$?
    if [ $code -ne 0 ]; then
        tail -n 20 "$work/$name.log" >&2
        echo "$tool: the $name simulation exited $code" >&2
        exit 2
    fi
}

compile() {
    name=$1
    shift
    if ! iverilog -g2012 "$@" "$here/lira_lane_stub.sv" "$here/gate_train_tb.sv" -o "$work/$name.vvp" \
            >"$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "$tool: the $name does not compile" >&2
        exit 2
    fi
}

# REFERENCE
compile reference "$root"/rtl/*.sv
run reference "+trace=$traces/reference.trace"

# DEVICE
if [ -n "$netlist" ]; then
    gate_prepare "$netlist" "$sdf" || exit 2
    gate_probe || exit 2
    # cell models read as libraries, as in run_reset_test.sh
    compile netlist $gate_flags "$gate_netlist" -l "$gate_models/primitives.v" -l "$gate_models/sky130_fd_sc_hd.v"
    device=netlist
    run netlist $gate_plusargs "+trace=$traces/device.trace"
    gate_check_sdf "$work/netlist.log" || exit 2
    if ! grep -q '^delays: ' "$work/netlist.log"; then
        echo "$tool: the netlist simulation read no SDF" >&2
        exit 2
    fi
else
    set -- "$device_rtl"/*.sv
    if [ ! -f "$1" ]; then
        echo "$tool: no SystemVerilog sources in $device_rtl" >&2
        exit 2
    fi
    compile device "$@"
    device=device
    run device "+trace=$traces/device.trace"
fi

grep -E '^(read|calibration):' "$work/$device.log"
echo "cpu: RTL reference $(cat "$work/reference.cpu") s, $device $(cat "$work/$device.cpu") s"
python3 "$here/compare_traces.py" "$traces/reference.trace" "$traces/device.trace"
