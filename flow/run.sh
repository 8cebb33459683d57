#!/usr/bin/env bash
# nutiq_ctrl through the stock OpenROAD-flow-scripts on asap7: flow/run.sh [RUN_FOLDER [TARGET...]]
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow/tt}")
shift $(( $# > 0 ? 1 : 0 ))
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# Make takes any stage result it finds as done, so every run starts from empty stage folders.
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# idle OpenMP threads sleep rather than spin, leaving the cores to the ngspice runs beside the flow
export OMP_WAIT_POLICY=PASSIVE

orfs() {
    make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# Global placement gives the same placement on four threads as on eight, for about half the CPU
# time on a loaded machine, so the stages up to placement run on four. Routing keeps eight, because
# the flow and its planted fault run late in sign-off, when most spice benches are done.
if (( $# == 0 )); then
    orfs NUM_CORES=4 place
fi
orfs NUM_CORES=8 "${@:-finish}"
