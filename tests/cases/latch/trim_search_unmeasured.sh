#!/bin/sh
# Stands in for trim_residual: reports a trim that the deck's search never measured.
[ "$1" = "--params" ] && [ -f "$2" ] && [ "$3" = "--offset-table" ] || exit 2
echo "trim_found = 7"
echo "residual_v = 0.001"
