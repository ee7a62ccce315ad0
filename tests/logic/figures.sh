#!/bin/sh
# Runs the logic testbenches and prints their figures as "name = number".
set -u
cd "$(dirname "$0")/../.."
mkdir -p build/logic
tests/logic/run.sh > build/logic/run.out 2>&1
cat build/logic/run.out

# a testbench that ran gives its failures as a figure; one with no summary fails the command
failures=$(sed -n 's/^[a-z_]*: \(FAILED \)\{0,1\}\([0-9]*\) passed, \([0-9]*\) failed$/\3/p' build/logic/run.out | awk '{ total += $1; count++ } END { if (count == 2) print total; else print "missing" }')
unknown=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' build/logic/reset_tb.log 2>/dev/null)
if [ "$failures" = missing ] || [ -z "$unknown" ]; then
    echo "logic figures: a testbench gave no summary"
    exit 1
fi
echo "failures = $failures"
echo "unknown_outputs = $unknown"
