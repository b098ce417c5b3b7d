#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# A stale result would pass for this run's, since make goes by file times.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing" "$out/home"
mkdir -p "$out/home" "$out/timing"
mkdir -m 700 "$out/home/runtime"
cd "$out"

# two threads for OpenROAD and Yosys alike, an empty HOME, and nothing written beside the sources
export HOME="$out/home" XDG_RUNTIME_DIR="$out/home/runtime" YOSYS_MAX_THREADS=2
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 "$@"
}

start=$(date +%s)
orfs finish

# each corner timed alone on the routed design, with its own Liberty and the extracted parasitics
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    liberty=$(orfs -s "print-$key" | sed -n "s/^$key: *//p")
    if [ -z "$liberty" ]; then
        echo "flow/run.sh: the flow names no $key" >&2
        exit 1
    fi
    RESULTS_DIR="$out/results/ihp-sg13g2/sar_seq/base" STA_CORNER=$corner STA_LIBERTY="$liberty" \
        STA_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/sta.tcl" > "$out/timing/$corner.rpt"
done
echo "flow wall time $(( $(date +%s) - start )) s"
