#!/usr/bin/env bash
# Edeon input registers through the stock OpenROAD flow

# Usage: flow/front_flow.sh NETLIST BUILD_FOLDER
# Takes the gated netlist of logic/edeon_front.tcl (Verilog) to a routed design in
# BUILD_FOLDER, with flow/edeon_front.mk and flow/edeon_front.sdc. The routed netlist is
# BUILD_FOLDER/results/sky130hd/edeon_front/base/6_final.v.
set -euo pipefail

if [ $# -ne 2 ]; then
    echo "usage: $0 NETLIST BUILD_FOLDER" >&2
    exit 2
fi
root=$(cd "$(dirname "$0")/.." && pwd)
netlist=$(realpath "$1")
work=$(realpath -m "$2")
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

# Check the tools and the input
for tool in openroad yosys make; do
    command -v "$tool" >/dev/null || { echo "front_flow: $tool is missing"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "front_flow: no ORFS Makefile in $FLOW_HOME"; exit 1; }
[ -f "$netlist" ] || { echo "front_flow: netlist $netlist not found"; exit 1; }

# Start from an empty folder, so that every run is the same
case "$work" in
    "$root"/build/*) ;;
    *) echo "front_flow: the build folder must be under $root/build"; exit 1 ;;
esac
rm -rf "$work"
mkdir -p "$work"

# Run the flow to the routed and extracted design; the GDS is not needed
echo "front_flow: running ORFS in $work"
start=$(date +%s)
status=0
make -f "$FLOW_HOME/Makefile" -C "$work" --no-print-directory \
    DESIGN_CONFIG="$root/flow/edeon_front.mk" \
    WORK_HOME="$work" \
    FRONT_NETLIST="$netlist" \
    FRONT_SDC="$root/flow/edeon_front.sdc" \
    FRONT_PRE_CTS="$root/flow/edeon_front_pre_cts.tcl" \
    FRONT_POST_CTS="$root/flow/edeon_front_post_cts.tcl" \
    route "$work/results/sky130hd/edeon_front/base/6_final.v" \
    > "$work/flow.log" 2>&1 || status=$?
elapsed=$(( $(date +%s) - start ))
if [ "$status" -ne 0 ]; then
    tail -n 30 "$work/flow.log"
    echo "front_flow: ORFS failed (exit $status) after $elapsed s; see $work/flow.log"
    exit 1
fi
echo "front_flow: routed in $elapsed s; log in $work/flow.log"
