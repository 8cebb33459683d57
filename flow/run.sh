#!/usr/bin/env bash
# nutiq_ctrl through the stock OpenROAD-flow-scripts on asap7: flow/run.sh [RUN_FOLDER [TARGET...]]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/tt}")
shift $(( $# > 0 ? 1 : 0 ))
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# Make takes any stage result it finds as done, so every run starts from empty stage folders.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/stopped_after_cts"

# idle OpenMP threads sleep rather than spin, leaving the cores to the ngspice runs beside the flow
export OMP_WAIT_POLICY=PASSIVE

CTS_SLACK_FLOOR_PS=-100

# A calling make's flags (make test runs pytest and the sign-off side by side) would run the
# flow's stages in parallel through its job server, which the flow's rules do not allow: the
# floorplan then stopped with no rule for 2_1_floorplan.sdc.
orfs() {
    env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
        make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Global placement gives the same placement on four threads as on eight, for about half the CPU
# time on a loaded machine, so the stages up to placement run on four and the later ones on eight.
if (( $# == 0 )); then
    orfs NUM_CORES=4 place
    orfs NUM_CORES=8 cts

    # Global routing and its repairs took the worst setup slack from 62.9 to 34.4 ps in the
    # flow of 28af282, so a slack this far below zero after CTS does not come back, and the
    # flow stops before routing. The bench then reports that slack alone.
    report="$work/reports/asap7/nutiq_ctrl/base/4_cts_final.rpt"
    slack=$(awk '/cts final report_worst_slack/ {found = 1} found && /^worst slack max/ {print $4; exit}' "$report")
    [[ $slack =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no worst setup slack read from $report" >&2; exit 1; }
    if awk -v slack="$slack" -v floor="$CTS_SLACK_FLOOR_PS" 'BEGIN { exit !(slack < floor) }'; then
        echo "worst setup slack after CTS $slack ps, below $CTS_SLACK_FLOOR_PS ps: no routing"
        echo "$slack" > "$work/stopped_after_cts"
        exit 0
    fi
fi
orfs NUM_CORES=8 "${@:-finish}"
