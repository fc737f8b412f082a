#!/usr/bin/env bash
set -u
misses_file="$(dirname "$0")/known_misses"
passed=0
failed=0
missed=0
for binary in "$@"; do
    if [ ! -x "$binary" ]; then
        echo "FAIL $binary: not built"
        failed=$((failed + 1))
        continue
    fi
    output=$("$binary" 2>&1)
    status=$?
    echo "$output"
    cases=$(grep -c '^\(PASS\|FAIL\) ' <<<"$output")
    if [ "$status" -gt 1 ] || [ "$cases" -eq 0 ]; then
        echo "FAIL $binary: exit $status with $cases cases"
        failed=$((failed + 1))
    fi
    while read -r line; do
        case "$line" in
            PASS\ *) passed=$((passed + 1)) ;;
            FAIL\ *)
                name=${line#FAIL }
                name=${name%%:*}
                # A case listed in tests/known_misses stays in the run and is printed, but does not fail it.
                if [ -f "$misses_file" ] && grep -qx "$name" "$misses_file"; then
                    echo "listed miss: $name"
                    missed=$((missed + 1))
                else
                    failed=$((failed + 1))
                fi ;;
        esac
    done <<<"$output"
done
echo "listed misses: $missed"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
