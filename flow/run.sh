#!/usr/bin/env bash
# Runs the stock ORFS flow on the control logic: flow/run.sh WORK_FOLDER [make targets or variables]
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER [make arguments]}
shift
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

mkdir -p "$work"
work=$(cd "$work" && pwd)

# Make runs from the work folder, because the flow drops scratch files in its working directory.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
    FLOW_HOME="$FLOW_HOME" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "$@"
