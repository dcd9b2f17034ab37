#!/bin/sh
# Stock ORFS flow of flocco_ready on sky130hd, its timing at each corner and its final netlist.
# Usage, from the project's root: flow/run.sh [WORK], where WORK defaults to build/flow.
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
flow="$(pwd)/flow"
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

orfs() {
    make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
        KLAYOUT_TECH_FILE="$work/sky130hd_pins.lyt" "$@"
}

# Every run starts from an empty work folder, so that no stage comes from an older run.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" \
    "$work/flocco_ready.v" "$work/sta_slow.txt" "$work/sta_fast.txt"

# Pins in the GDS
# KLayout draws the DEF's pins on the pin purpose (datatype 16) and their labels on the label
# purpose (datatype 5). Neither is metal, and Magic reads a label there as plain text, so a
# pin that the route does not cover was lost in extraction, and the macro's wires would find
# no metal at the edge. This copy of the platform's technology draws each pin as metal
# (datatype 20) and puts its label on the pin purpose, which Magic reads as a port.
platform_lyt="$FLOW_HOME/platforms/sky130hd/sky130hd.lyt"
sed -e 's|<special-pins-suffix-string>\.pin</special-pins-suffix-string>|<special-pins-suffix-string>.drawing</special-pins-suffix-string>|' \
    -e 's|<special-pins-datatype-string>16</special-pins-datatype-string>|<special-pins-datatype-string>20</special-pins-datatype-string>|' \
    -e 's|<labels-suffix>\.label</labels-suffix>|<labels-suffix>.pin</labels-suffix>|' \
    -e 's|<labels-datatype>5</labels-datatype>|<labels-datatype>16</labels-datatype>|' \
    "$platform_lyt" > "$work/sky130hd_pins.lyt"
for setting in '<special-pins-suffix-string>.drawing<' '<special-pins-datatype-string>20<' \
    '<labels-suffix>.pin<' '<labels-datatype>16<'; do
    grep -qF "$setting" "$work/sky130hd_pins.lyt" || {
        echo "flow: $platform_lyt has no setting to change into $setting" >&2
        exit 1
    }
done

# Flow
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

python3 -m flocco.flow --run "$work"

# Final netlist
# Every placed instance goes in with its supply pins, fill and taps included, so that the
# transistor benches simulate what is drawn.
FLOCCO_ODB="$results/6_final.odb" FLOCCO_NETLIST="$work/flocco_ready.v.tmp" \
    openroad -no_init -no_splash -exit "$flow/netlist.tcl" > "$work/netlist.log" 2>&1 || {
    tail -20 "$work/netlist.log"
    echo "flow: no final netlist" >&2
    exit 1
}
mv "$work/flocco_ready.v.tmp" "$work/flocco_ready.v"
