#!/bin/bash
# usage: flow/run.sh RUN_FOLDER [make targets]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "$1" && cd "$1" && pwd)
shift

cd "$work"
# 3 cores by default, leaving the rest of an 8-core host to the benches that sign-off runs
# beside the flow
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-3}" "${@:-finish}"
