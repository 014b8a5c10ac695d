#!/bin/sh
# verilator lint, then a yosys synthesis that fails on any latch
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/rtl}
mkdir -p "$work"

verilator --lint-only -Wall --top-module velring_ctrl "$root"/rtl/*.sv

yosys -q -l "$work/synth.log" -p "read_slang $root/rtl/*.sv --top velring_ctrl; \
  synth -top velring_ctrl; check -assert; stat" > /dev/null

if grep -q -i -E 'dlatch|latch inferred' "$work/synth.log"; then
  grep -i -E 'dlatch|latch inferred' "$work/synth.log" | grep -v 'PROC_DLATCH pass' || true
fi
latches=$(grep -i -E '\$_?dlatch|latch inferred' "$work/synth.log" | grep -c -v 'PROC_DLATCH pass' || true)
cells=$(grep -c -E '^ +[0-9]+ +\$_' "$work/synth.log" || true)
if [ "$cells" -eq 0 ]; then
  echo "lint: no cell statistics in $work/synth.log" >&2
  exit 1
fi
echo "latches = $latches"
[ "$latches" -eq 0 ]
