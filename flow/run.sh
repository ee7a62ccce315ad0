#!/bin/sh
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${FLOW_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "flow: FLOW_HOME does not hold the OpenROAD flow" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="$cores" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log"
    echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
    exit 1
}

logs=$work/logs/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
results=$work/results/ihp-sg13g2/sequencer/base

# the final timing reads this file, so the derates must have survived the flow
for derate in "-early 0.9500" "-late 1.0500"; do
    grep -q -- "set_timing_derate $derate" "$results/6_1_fill.sdc" || {
        echo "flow: the final constraints lost the derate $derate" >&2
        exit 1
    }
done

python3 "$root/tools/flow_figures.py" \
    --route-log "$logs/5_2_route.log" \
    --drc "$reports/5_route_drc.rpt" \
    --checks "$reports/6_corner_checks.rpt" \
    --corners slow fast
