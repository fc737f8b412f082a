#!/bin/sh
# Usage: tests/logic/run_gate_train_tests.sh
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
here=$root/tests/logic
cases=$root/tests/cases/gate_train

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

report() {
    if [ "$2" = ok ]; then
        echo "PASS $1"
        passed=$((passed + 1))
    else
        echo "FAIL $1: $2"
        failed=$((failed + 1))
    fi
}

figure() {
    sed -n "s/^$1 = \([0-9]*\)$/\1/p" "$2" | tail -n 1
}

# expect NAME CODE UNKNOWN MISMATCHES LOG: the exit code and both figures, "-" for none printed
expect() {
    unknown=$(figure gate_train_unknown_outputs "$5")
    mismatches=$(figure gate_train_mismatches "$5")
    got="exit $code, unknown ${unknown:--}, mismatches ${mismatches:--}"
    if [ "$got" = "exit $2, unknown $3, mismatches $4" ]; then
        report "$1" ok
    else
        report "$1" "$got, expected exit $2, unknown $3, mismatches $4"
    fi
}

compare() {
    python3 "$here/compare_traces.py" "$1" "$2" >"$work/compare.log" 2>&1
    code=$?
}

# COMPARISON, KNOWN ANSWERS
compare "$cases/reference.trace" "$cases/reference.trace"
expect trace_against_itself 0 0 0 "$work/compare.log"
compare "$cases/reference.trace" "$cases/unknown_sel.trace"
expect one_unknown_bit 1 1 1 "$work/compare.log"
compare "$cases/reference.trace" "$cases/rdata_differs.trace"
expect one_rdata_bit_differs 1 0 1 "$work/compare.log"
compare "$cases/rdata_differs.trace" "$cases/reference.trace"
expect one_rdata_bit_differs_swapped 1 0 1 "$work/compare.log"
compare "$cases/reference.trace" "$cases/word_missing.trace"
expect device_word_clock_missing 1 0 8 "$work/compare.log"
compare "$cases/word_missing.trace" "$cases/reference.trace"
expect reference_word_clock_missing 1 0 8 "$work/compare.log"
if grep -qx 'gate_train_calibration_word_clocks = 2948' "$work/compare.log"; then
    report calibration_clocks_from_reference ok
else
    report calibration_clocks_from_reference "$(grep calibration "$work/compare.log")"
fi

# BAD TRACES
for name in short garbled unfinished out_of_order; do
    compare "$cases/reference.trace" "$cases/$name.trace"
    expect "${name}_trace_fails" 2 - - "$work/compare.log"
done
compare "$cases/reference.trace" "$cases/no_such.trace"
expect missing_trace_fails 2 - - "$work/compare.log"
compare "$cases/short.trace" "$cases/reference.trace"
expect short_reference_fails 2 - - "$work/compare.log"
compare "$cases/unknown_sel.trace" "$cases/reference.trace"
expect unknown_reference_fails 2 - - "$work/compare.log"
compare "$cases/failed.trace" "$cases/reference.trace"
expect failed_reference_fails 2 - - "$work/compare.log"

# MISSING NETLIST
sh "$here/run_gate_train_test.sh" --netlist "$work/no_such.v" --sdf "$work/no_such.sdf" >"$work/missing.log" 2>&1
code=$?
expect missing_netlist_fails 2 - - "$work/missing.log"

# WHOLE RUNS
# The RTL against itself, and against a copy with a planted sequencer bug
sh "$here/run_gate_train_test.sh" --rtl "$root/rtl" >"$work/itself.log" 2>&1
code=$?
expect rtl_against_itself 0 0 0 "$work/itself.log"

mkdir "$work/bug"
cp "$root"/rtl/*.sv "$work/bug/"
if ! (cd "$work/bug" && patch -p2 --quiet <"$cases/skip_edge_halved.patch") >"$work/patch.log" 2>&1; then
    cat "$work/patch.log"
    report planted_bug_mismatches "the patch does not apply"
else
    sh "$here/run_gate_train_test.sh" --rtl "$work/bug" >"$work/bug.log" 2>&1
    code=$?
    mismatches=$(figure gate_train_mismatches "$work/bug.log")
    if [ $code -eq 1 ] && [ "${mismatches:-0}" -gt 0 ]; then
        report planted_bug_mismatches ok
    else
        report planted_bug_mismatches "exit $code, mismatches ${mismatches:--}"
    fi
fi

echo "gate_train_tests: $passed passed, $failed failed"
[ $failed -eq 0 ] && [ $passed -gt 0 ]
