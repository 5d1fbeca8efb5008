#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
mkdir -p "$work"
cd "$work"

# Start from an empty work folder
rm -rf logs objects reports results check
mkdir check

# Run the stock flow to the routed design
# Yosys's abc hangs when TMPDIR is long, so the flow gets /tmp.
echo "running the flow in $work (log: flow.log)"
start=$SECONDS
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > flow.log 2>&1; then
    tail -n 40 flow.log
    echo "error: the flow failed (log: $work/flow.log)" >&2
    exit 1
fi
echo "flow done in $((SECONDS - start)) s"

export RESULTS_DIR=$work/results/ihp-sg13g2/sram_seq/base
export CHECK_DIR=$work/check
export PLATFORM_DIR=$platform_dir
export SDC_FILE=$root/flow/constraint.sdc

# Check the routing and extract
echo "checking the routing and extracting"
openroad -no_init -no_splash -exit "$root/flow/extract.tcl" > check/extract.log 2>&1 || {
    tail -n 20 check/extract.log
    echo "error: the route check failed (log: $CHECK_DIR/extract.log)" >&2
    exit 1
}

# Time each corner on its own
# Capacitance is scaled by 12% either way from the nominal extraction, which is
# the spread of the kit's min and max rule sets.
timing=()
for corner in slow:1.12:sg13g2_stdcell_slow_1p08V_125C fast:0.88:sg13g2_stdcell_fast_1p32V_m40C; do
    IFS=: read -r name scale library <<< "$corner"
    echo "timing the $name corner"
    CORNER=$name CAP_SCALE=$scale LIB_FILE=$platform_dir/lib/$library.lib \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "check/timing_$name.log" 2>&1 || {
        tail -n 20 "check/timing_$name.log"
        echo "error: timing at $name failed (log: $CHECK_DIR/timing_$name.log)" >&2
        exit 1
    }
    timing+=(--timing "$name=check/timing_$name.log")
done

# Print the figures
python3 "$root/tools/flow_figures.py" --route check/extract.log "${timing[@]}"
