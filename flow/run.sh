#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi

fail() {
    tail -n 40 "$1" >&2
    echo "run.sh: $2, see $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/timing"

# corners
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd
slow=${liberty}__ss_100C_1v60.lib
fast=${liberty}__ff_n40C_1v95.lib

# synthesis to detailed route
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    SLOW_LIB_FILES="$slow" FAST_LIB_FILES="$fast" route \
    > "$work/flow.log" 2>&1 || fail "$work/flow.log" "the flow stopped"

# one session per corner on the routed database
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
for corner in "slow:$slow:max" "fast:$fast:min"; do
    IFS=: read -r name lib extremes <<< "$corner"
    MONITOR_LIB=$lib \
    MONITOR_ODB=$work/results/sky130hd/agc_monitor/base/5_route.odb \
    MONITOR_RULES=$rules.$extremes.calibre \
    MONITOR_SDC=$root/flow/agc_monitor.sdc \
    MONITOR_SPEF=$work/timing/$name.spef \
    MONITOR_REPORT=$work/timing/$name.rpt \
        openroad -exit -no_init -threads 1 "$root/flow/corner.tcl" \
        > "$work/timing/$name.log" 2>&1 || fail "$work/timing/$name.log" "timing at the $name corner stopped"
done

python3 "$root/flow/figures.py" "$work"
