#!/bin/sh
set -eu

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
case $work in /*) ;; *) work=$root/$work ;; esac

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
export TMPDIR=/tmp
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# FLOW TO DETAILED ROUTING
if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" DENTX_ROOT="$root" \
        WORK_HOME="$work" NUM_CORES=2 OR_SEED=1 route >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: make failed, see $work/flow.log" >&2
    exit 1
fi

# REPORTS
# Each corner is timed in its own session with only its Liberty loaded.
figures=$work/figures.txt
: >"$figures"

report() {
    if ! DENTX_REPORT=$1 DENTX_LIB=$2 \
            DENTX_ODB="$work/results/sky130hd/dentx_seq/base/5_route.odb" \
            DENTX_SDC="$root/flow/constraint.sdc" \
            DENTX_RCX="$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" \
            DENTX_SPEF="$work/$1.spef" DENTX_FIGURES="$figures" \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" \
            >"$work/report_$1.log" 2>&1; then
        tail -n 20 "$work/report_$1.log" >&2
        echo "flow: $1 report failed, see $work/report_$1.log" >&2
        exit 1
    fi
}

report route ""
report slow "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib"
report fast "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"

for name in violations slack_slow_ns slack_fast_ns; do
    if [ "$(grep -c "^$name = " "$figures")" -ne 1 ]; then
        echo "flow: figure $name missing" >&2
        exit 1
    fi
done
cat "$figures"
echo "flow: run time $(( $(date +%s) - start )) s"
