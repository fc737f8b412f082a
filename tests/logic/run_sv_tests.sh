#!/bin/sh
# Usage: tests/logic/run_sv_tests.sh [RTL_DIR]
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl_dir=${1:-$root/rtl}
here=$root/tests/logic

if ! command -v iverilog >/dev/null 2>&1 || ! command -v vvp >/dev/null 2>&1; then
    echo "run_sv_tests: iverilog or vvp not found" >&2
    exit 2
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

benches=0
bad=0
for bench in "$here"/*_tb.sv; do
    [ -f "$bench" ] || continue
    name=$(basename "$bench" .sv)
    # the reset test and the training case have their own scripts and print counts, not cases
    case "$name" in reset_tb|gate_train_tb) continue ;; esac
    benches=$((benches + 1))

    if ! iverilog -g2012 -o "$work/$name.vvp" "$rtl_dir"/*.sv "$here/lira_lane_stub.sv" "$bench" \
            >"$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log" >&2
        echo "FAIL $name: compile error"
        bad=$((bad + 1))
        continue
    fi

    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
    status=$?
    grep -E '^(PASS|FAIL) ' "$work/$name.log"
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$name.log" | tail -n 1)
    if [ $status -ne 0 ] || [ -z "$summary" ]; then
        tail -n 20 "$work/$name.log" >&2
        echo "FAIL $name: no summary line"
        bad=$((bad + 1))
        continue
    fi
    passed=${summary%% passed*}
    failed=${summary#*, }
    failed=${failed%% failed}
    echo "$name: $summary"
    if [ "$failed" -ne 0 ] || [ "$passed" -eq 0 ]; then
        bad=$((bad + 1))
    fi
done

if [ $benches -eq 0 ]; then
    echo "run_sv_tests: no benches found in $here" >&2
    exit 2
fi
echo "$benches benches, $bad with failures"
[ $bad -eq 0 ]
