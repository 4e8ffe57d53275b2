#!/usr/bin/env bash
# ======================================================================
# run.sh  Sequencer through the stock OpenROAD flow on sky130hd
# ======================================================================
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd -P)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
netlist=$root/build/seq/nv_seq.v

if [ ! -f "$netlist" ]; then
    echo "run.sh: $netlist is missing (make seq)" >&2
    exit 1
fi

output=$(realpath -m "$1")

# Refuse a folder among the sources, since the flow's folders there are cleared below
case "$output/" in
    "$root/build/"*) ;;
    "$root/"*) echo "run.sh: $output is among the sources, use one under build/" >&2; exit 2 ;;
esac

# Start afresh, so that no stage or report of an earlier run survives
mkdir -p "$output"
rm -rf "$output/logs" "$output/objects" "$output/reports" "$output/results"

cd "$output"
start=$SECONDS
status=0
make --file="$flow_home/Makefile" \
    FLOW_HOME="$flow_home" \
    PDK_ROOT="${PDK_ROOT:-/opt/pdk}" \
    NAVELA_ROOT="$root" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$output" > "$output/flow.log" 2>&1 || status=$?
echo "flow: $((SECONDS - start)) s, exit $status, log $output/flow.log"
exit $status
