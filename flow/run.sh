#!/usr/bin/env bash
# Igmara logic through the kit's stock OpenROAD flow scripts (sky130hd): RTL to routed GDS.
#   flow/run.sh [WORK] [TARGET...]    WORK default build/flow; TARGET default: the whole flow (ORFS's `all`)
# The whole flow starts from an empty WORK (logs, objects, reports, results); named targets (a stage, or
# gui_final) go on from what WORK holds. Inputs: flow/config.mk and flow/constraint.sdc; NUM_CORES (default 3)
# is what the flow's tools may use.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
shift $(( $# > 0 ? 1 : 0 ))
: "${FLOW_HOME:=/opt/orfs/flow}" "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT IGMARA_ROOT=$root NUM_CORES=${NUM_CORES:-3}
export TMPDIR=/tmp   # Yosys's abc hangs where TMPDIR is long
[ $# -gt 0 ] || rm -rf "$work"/{logs,objects,reports,results}
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "${@:-all}"
