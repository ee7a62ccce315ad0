#!/bin/sh
# Runs the logic testbenches and prints their figures as "name = number".
set -u
cd "$(dirname "$0")/../.."
mkdir -p build/logic
tests/logic/run.sh > build/logic/run.out 2>&1
status=$?
cat build/logic/run.out
failures=$(sed -n 's/^[a-z_]*: \([0-9]*\) passed, \([0-9]*\) failed$/\2/p' build/logic/run.out | awk '{ total += $1; count++ } END { if (count == 2) print total; else print "missing" }')
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' build/logic/reset_tb.log 2>/dev/null)
if [ "$failures" = missing ] || [ -z "$unknown" ]; then
    echo "logic figures: a testbench gave no summary"
    exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
exit $status
