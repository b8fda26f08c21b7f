#!/bin/bash
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PYTHONDONTWRITEBYTECODE=1

# run from the build folder so that nothing lands in the flow's own tree
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" "${@:-finish}"
