#!/bin/sh
# the logic through the stock flow, then each timing corner of the final layout on its own
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
pdk_lib=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
orfs=$work/orfs
results=$orfs/results/ihp-sg13g2/velring_ctrl/base
reports=$orfs/reports/ihp-sg13g2/velring_ctrl/base
logs=$orfs/logs/ihp-sg13g2/velring_ctrl/base

mkdir -p "$work"
rm -rf "$work/timing"
if ! sh "$root/flow/run.sh" "$orfs" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the flow stopped, see $work/flow.log" >&2
  exit 1
fi

for file in "$results/6_final.odb" "$results/6_final.spef"; do
  if [ ! -f "$file" ]; then
    echo "flow: the flow wrote no $file" >&2
    exit 1
  fi
done

# one corner loaded at a time
mkdir -p "$work/timing"
for corner in slow fast; do
  case $corner in
    slow) lib=$pdk_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$pdk_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  VELRING_ODB=$results/6_final.odb VELRING_SPEF=$results/6_final.spef VELRING_LIB=$lib \
    VELRING_SDC=$root/flow/velring_ctrl.sdc VELRING_CORNER=$corner \
    VELRING_REPORT=$work/timing/$corner.rpt \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing/$corner.log" 2>&1 || {
      cat "$work/timing/$corner.log" >&2
      echo "flow: the timing run at $corner failed" >&2
      exit 1
    }
  if grep -q '^\[ERROR\|^Error' "$work/timing/$corner.log"; then
    cat "$work/timing/$corner.log" >&2
    echo "flow: the timing run at $corner reported an error" >&2
    exit 1
  fi
done

sh "$root/flow/read_reports.sh" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" \
  "$work/timing/slow.rpt" "$work/timing/fast.rpt"

awk '/^Design area / { print "placed and routed: " $0 }
  /^ *Fill cell / { fill = $3 } /^ *Total / && fill != "" { print "cells without fill: " $2 - fill }' "$logs/6_report.log"
# the shell's own count, since a pipe would read a fresh subshell's
times > "$work/times.txt"
awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
  printf "cpu seconds of the flow and timing runs: %.1f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$work/times.txt"
