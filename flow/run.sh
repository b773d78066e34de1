#!/bin/bash
# Run the OpenROAD flow of cicla_ctrl

set -euo pipefail

# Work in WORK_DIR (default build/flow), up to TARGET (default the final report)
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
target=${2:-$work/logs/asap7/cicla_ctrl/base/6_report.log}
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# Four threads: the detailed router splits each pass across them, so the wall time
# falls to about 40 %; the CI share counts CPU time, which the threads do not cut.
# Two and four threads gave the same routed design (doc/failures/flow-timeout-slow-host.md).
exec make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  CICLA_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES=4 \
  "$target"
