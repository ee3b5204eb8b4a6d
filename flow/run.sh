#!/bin/sh
# rq_ctrl through OpenROAD-flow-scripts for sky130hd, from synthesis to the routed layout and its
# final report at the slow and fast corners, in build/flow on two cores. Arguments name the
# flow's targets (synth, route, clean_all, ...); with none it runs to the final report.
# The installed flow's lvs target fails, so none of this runs it: LVS is for Magic and Netgen.
set -eu
: "${FLOW_HOME:?FLOW_HOME names OpenROAD-flow-scripts' flow folder}"
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -gt 0 ] || set -- finish
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" \
    NUM_CORES=2 "$@"
