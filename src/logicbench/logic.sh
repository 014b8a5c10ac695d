#!/bin/sh
# reset test, then the verilated logic closed around the loop model
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
bench=${LOGIC_BENCH:-$root/build/cmake/src/logicbench/logic_bench}
mkdir -p "$work"

if [ ! -x "$bench" ]; then
  echo "logic: $bench is not built" >&2
  exit 1
fi

sh "$root/tests/rtl/reset_test.sh" "$work/rtl" > "$work/reset.log" 2>&1 || {
  cat "$work/reset.log" >&2
  echo "logic: the reset test did not run" >&2
  exit 1
}
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
if [ -z "$unknowns" ]; then
  echo "logic: no reset_unknowns in $work/reset.log" >&2
  exit 1
fi
grep -v '^reset_unknowns = ' "$work/reset.log" | grep -i -v 'sorry\|warning\|\$finish\|-- module\|time unit' || true

"$bench" | tee "$work/bench.log" | grep -v '^failures = '
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/bench.log")
if [ -z "$failures" ]; then
  echo "logic: the bench printed no failure count" >&2
  exit 1
fi

echo "reset_unknowns = $unknowns"
echo "failures = $failures"
