#!/bin/sh
set -u
cd "$(dirname "$0")/../.."
mkdir -p build/logic
status=0
for bench in tests/logic/*_tb.sv; do
    name=$(basename "$bench" .sv)
    log=build/logic/$name.log
    if ! iverilog -g2012 -Wall -I tests/logic -o "build/logic/$name.vvp" -s "$name" "$bench" logic/sequencer.sv; then
        echo "$name: compile error"
        status=1
        continue
    fi
    vvp -n "build/logic/$name.vvp" > "$log" 2>&1
    code=$?
    # pass only on a clean exit and a summary with no failure
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ $code -eq 0 ] && echo "$summary" | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
        echo "$name: $summary"
    else
        cat "$log"
        echo "$name: FAILED ${summary:-no summary}"
        status=1
    fi
done
exit $status
