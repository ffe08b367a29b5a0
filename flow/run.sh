#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUT_DIR" >&2
    exit 1
fi
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
work=$out/work
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
for tool in make openroad yosys tclsh; do
    command -v $tool >/dev/null || { echo "flow: $tool is missing" >&2; exit 1; }
done
start=$(date +%s)
stage=sky130hd/sequencer/base

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES="${FLOW_CORES:-3}" "$@"
}

# Start from a clean work folder
rm -rf "$work" "$out/reports" "$out/logs"
mkdir -p "$work"

# Synthesise and count cells
echo "flow: synthesis"
orfs synth > "$out/synth.log" 2>&1 || { tail -40 "$out/synth.log"; exit 1; }
tclsh "$root/flow/count_cells.tcl" "$work/reports/$stage/synth_stat.txt"

# Place, build the clock tree, route and extract
echo "flow: floorplan to final report"
orfs finish > "$out/flow.log" 2>&1 || { tail -40 "$out/flow.log"; exit 1; }

# Keep the routed netlist, its extraction and the reports
cp "$work/results/$stage/6_final.v" "$out/sequencer.v"
cp "$work/results/$stage/6_final.spef" "$out/sequencer.spef"
cp "$work/results/$stage/6_final.sdc" "$out/sequencer.sdc"
cp -r "$work/reports/$stage" "$out/reports"
cp -r "$work/logs/$stage" "$out/logs"

# Refuse any cell between the clk pin and the clock gate
tclsh "$root/flow/check_clock.tcl" "$out/sequencer.v"

echo "flow: done in $(( $(date +%s) - start )) s"
