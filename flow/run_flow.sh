#!/usr/bin/env bash
# slice_top through the kit's stock OpenROAD flow: flow/run_flow.sh WORK_DIR [TARGET AND VARIABLES]
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
[ $# -ge 1 ] || { echo "usage: flow/run_flow.sh WORK_DIR [TARGET AND VARIABLES]" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME does not hold the flow's Makefile" >&2; exit 1; }
mkdir -p "$1"
work="$(cd "$1" && pwd)"
shift
[ $# -ge 1 ] || set -- finish

# abc stalls under a long TMPDIR
export TMPDIR=/tmp
export PROJECT_ROOT="$root"

cd "$work"
flow=(make -f "$FLOW_HOME/Makefile" WORK_HOME="$work" NUM_CORES="${FLOW_THREADS:-4}")

# the lane first, unless the flow only runs a script of ours (target run); the flow's own make redoes only
# the stages whose inputs changed. The flow names a block's model for synthesis after its single-corner
# case, so the top takes the slow model there, as it synthesises at the slow corner.
lane="$work/results/asap7/slice_pin_lane/base"
if [ "$1" != run ]; then
    "${flow[@]}" DESIGN_CONFIG="$root/flow/pin_lane/config.mk" generate_abstract
    cmp -s "$lane/pin_lane_slow.lib" "$lane/pin_lane_typ.lib" || cp "$lane/pin_lane_slow.lib" "$lane/pin_lane_typ.lib"
fi

exec "${flow[@]}" DESIGN_CONFIG="$root/flow/config.mk" "$@"
