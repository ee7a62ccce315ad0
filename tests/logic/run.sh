#!/bin/sh
set -u
cd "$(dirname "$0")/../.."
mkdir -p build/logic
status=0

# pass only on a clean exit and a summary with no failure
judge() {
    name=$1
    code=$2
    log=build/logic/$name.log
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ "$code" -eq 0 ] && echo "$summary" | grep -Eq '^[1-9][0-9]* passed, 0 failed$'; then
        echo "$name: $summary"
    else
        cat "$log"
        echo "$name: FAILED ${summary:-no summary}"
        status=1
    fi
}

# reset test in Icarus, where unknown outputs stay visible
if iverilog -g2012 -Wall -I tests/logic -o build/logic/reset_tb.vvp -s reset_tb tests/logic/reset_tb.sv logic/sequencer.sv; then
    vvp -n build/logic/reset_tb.vvp > build/logic/reset_tb.log 2>&1
    judge reset_tb $?
else
    echo "reset_tb: compile error"
    status=1
fi

# sequencer around the behavioural model in Verilator
rm -rf build/logic/sequencer_tb.obj
if verilator --binary --timing -O2 -Wno-fatal -Wno-lint -Wno-style -j 2 -Itests/logic \
        --top-module sequencer_tb -Mdir build/logic/sequencer_tb.obj -o sequencer_tb \
        model/model_pkg.sv model/int1.sv model/int2.sv logic/sequencer.sv tests/logic/sequencer_tb.sv \
        > build/logic/sequencer_tb.build.log 2>&1; then
    build/logic/sequencer_tb.obj/sequencer_tb +params=tests/cases/model_params_tt.txt > build/logic/sequencer_tb.log 2>&1
    judge sequencer_tb $?
else
    cat build/logic/sequencer_tb.build.log
    echo "sequencer_tb: compile error"
    status=1
fi

exit $status
