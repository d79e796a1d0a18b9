#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
results="$work/results/sky130hd/ctrl/base"

# STOCK FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctrl/config.mk" \
        WORK_HOME="$work" CTRL_ROOT="$root" NUM_CORES=2 finish \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS failed, see build/flow/flow.log" >&2
    exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

# CORNER TIMING
# Both slow libraries are timed, and the slower of the two is kept.
for corner in ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95; do
    if ! CTRL_RESULTS="$results" CTRL_LIB="$libs/sky130_fd_sc_hd__$corner.lib" \
            CTRL_SDC="$root/flow/ctrl/ctrl.sdc" \
            openroad -no_init -no_splash -exit "$root/flow/ctrl/corner.tcl" \
            > "$work/corner_$corner.rpt" 2>&1; then
        tail -n 40 "$work/corner_$corner.rpt" >&2
        echo "flow: timing at $corner failed" >&2
        exit 1
    fi
done

# FIGURES
tclsh "$root/tcl/flow_report.tcl" "$work" ff_n40C_1v95 ss_n40C_1v60 ss_100C_1v60
