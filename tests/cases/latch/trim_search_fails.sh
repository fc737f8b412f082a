#!/bin/sh
# Stands in for a trim search whose calibration did not finish.
echo "trim_residual: calibration did not finish with done set" >&2
exit 1
