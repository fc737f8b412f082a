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

# Cases that fail and stay in are listed by name in tests/known_misses, as the unit tests' are, with
# their reasons in signoff/pending. A listed case's failure is printed and fails no bench; a listed
# case that passes fails its bench until its line is removed.
misses=$root/tests/known_misses
listed() {
    [ -f "$misses" ] && grep -qx "$1" "$misses"
}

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
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$name.log" | tail -n 1)
    if [ $status -ne 0 ] || [ -z "$summary" ]; then
        tail -n 20 "$work/$name.log" >&2
        echo "FAIL $name: no summary line"
        bad=$((bad + 1))
        continue
    fi
    grep -E '^(PASS|FAIL) ' "$work/$name.log" > "$work/$name.cases"
    unlisted=0
    misses_seen=0
    while IFS= read -r line; do
        case "$line" in
            "PASS "*)
                case_name=${line#PASS }
                if listed "$case_name"; then
                    echo "FAIL $name $case_name: a listed miss passes; remove it from $misses"
                    unlisted=$((unlisted + 1))
                else
                    echo "$line"
                fi ;;
            "FAIL "*)
                case_name=${line#FAIL }
                case_name=${case_name%%:*}
                if listed "$case_name"; then
                    echo "listed miss: ${line#FAIL }"
                    misses_seen=$((misses_seen + 1))
                else
                    echo "$line"
                    unlisted=$((unlisted + 1))
                fi ;;
        esac
    done < "$work/$name.cases"
    passed=${summary%% passed*}
    echo "$name: $passed passed, $unlisted unlisted failures, $misses_seen listed misses"
    if [ "$unlisted" -ne 0 ] || [ "$passed" -eq 0 ]; then
        bad=$((bad + 1))
    fi
done

if [ $benches -eq 0 ]; then
    echo "run_sv_tests: no benches found in $here" >&2
    exit 2
fi
echo "$benches benches, $bad with failures"
[ $bad -eq 0 ]
