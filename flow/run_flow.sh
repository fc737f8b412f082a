#!/bin/sh
# Usage: flow/run_flow.sh WORK [THREADS]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: flow/run_flow.sh WORK [THREADS]" >&2
    exit 2
fi
threads=${2:-1}
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: FLOW_HOME does not name the stock OpenROAD flow" >&2
    exit 2
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ]; then
    echo "run_flow: PDK_ROOT does not hold the sky130hd Liberty files" >&2
    exit 2
fi

mkdir -p "$1"
work=$(cd "$1" && pwd)
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES="$threads" finish
