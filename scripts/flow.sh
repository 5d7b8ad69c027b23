#!/usr/bin/env bash
#------------------------------------------------------------------------------
# flow.sh  sequencer through the kit's stock OpenROAD flow
#------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow

mkdir -p "$work"
start=$(date +%s)
make -f "$flow_home/Makefile" \
  FLOW_HOME="$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  "$@"
echo "flow wall time: $(( $(date +%s) - start )) s"
