#!/bin/bash
# Run the OpenROAD flow of cicla_ctrl

set -euo pipefail

# Work in WORK_DIR (default build/flow), up to TARGET (default the final report)
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${2:-$work/logs/asap7/cicla_ctrl/base/6_report.log}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Keep to one core, so the flow fits its CI share
exec make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  CICLA_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$target"
