#!/bin/sh
# Stock ORFS flow of flocco_ready on sky130hd, then timing at each corner.
# Usage, from the project's root: flow/run.sh [WORK]. WORK defaults to the bench's run
# folder under signoff ($SIGNOFF_DIR), and to build/flow outside it.
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
flow="$(pwd)/flow"
work=${1:-${SIGNOFF_DIR:-build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" "$@"
}

# Flow
# Every run starts from an empty work folder, so that no stage comes from an older run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
orfs finish > "$work/flow.log" 2>&1 || {
    tail -30 "$work/flow.log"
    echo "flow: ORFS failed, see $work/flow.log" >&2
    exit 1
}
results="$work/results/sky130hd/flocco_ready/base"
reports="$work/reports/sky130hd/flocco_ready/base"
logs="$work/logs/sky130hd/flocco_ready/base"

# Timing, one corner per session, with the flow's own Liberty files
for name in slow fast; do
    upper=$(echo "$name" | tr a-z A-Z)
    liberty=$(orfs "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: *//p")
    test -f "$liberty" || { echo "flow: no $name Liberty file ($liberty)" >&2; exit 1; }
    FLOCCO_LIBERTY="$liberty" FLOCCO_ODB="$results/6_final.odb" FLOCCO_SPEF="$results/6_final.spef" \
    FLOCCO_SDC="$flow/flocco_ready.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$flow/sta.tcl" > "$work/sta_$name.txt" 2>&1 || {
        tail -20 "$work/sta_$name.txt"
        echo "flow: timing failed at the $name corner" >&2
        exit 1
    }
done

python3 -m flocco.flow --drc "$reports/5_route_drc.rpt" --metrics "$logs/5_2_route.json" \
    "$work/sta_slow.txt" "$work/sta_fast.txt"
