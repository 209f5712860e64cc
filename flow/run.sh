#!/usr/bin/env bash
# Logic flow on sky130hd
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER [ORFS target ...]" >&2
    exit 2
fi
root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
shift
case "$work/" in
    "$FLOW_HOME"/*) echo "flow: the work folder must lie outside \$FLOW_HOME" >&2; exit 2 ;;
esac

# Take at most two cores, because the sign-off runs other benches beside the flow
cores=$(nproc)
if [ "$cores" -gt 2 ]; then
    cores=2
fi

# Run the stock flow
echo "flow: vfc_cal on sky130hd in $work with $cores cores, target ${*:-finish}"
make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" BUNVIC_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES="$cores" "${@:-finish}"
