#!/bin/sh
# the logic through the installed OpenROAD flow scripts, from a clean work folder
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
jobs=${FLOW_JOBS:-2}

rm -rf "$work"
mkdir -p "$work"

# absolute, because make -C moves into the flow's own folder before WORK_HOME is read
work=$(cd "$work" && pwd)
log_dir=$work/logs/ihp-sg13g2/velring_ctrl/base

make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  VELRING_ROOT="$root" \
  WORK_HOME="$work" \
  NUM_CORES="$jobs" \
  "$log_dir/6_report.log"
