#!/bin/sh
#------------------------------------------------------------------------------
# run.sh   OpenROAD flow of sar_ctrl into a work folder
#------------------------------------------------------------------------------
set -eu

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh WORK [TARGET...]" >&2
    exit 2
fi
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 2
fi

flow=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
if [ $# -eq 0 ]; then
    set -- finish
fi

# Make runs from the work folder, because some steps write scratch files into
# the current folder.
cd "$work"
exec make --file="$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "$@"
