#!/bin/sh
# Stands in for trim_residual: checks its arguments and reports a fixed search result.
[ "$1" = "--params" ] && [ -f "$2" ] && [ "$3" = "--offset-table" ] || exit 2
head -n 1 "$4" | grep -qx "table latch_offset trim offset" || exit 3
echo "trim_found = 2"
echo "residual_v = -0.003"
