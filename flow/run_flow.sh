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
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_THREADS:-4}" "$@"
