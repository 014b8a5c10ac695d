#!/bin/sh
# exits non-zero only when the test cannot run
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/cosim}
mkdir -p "$work"
rm -f "$work/logic_states.txt"
iverilog -g2012 -o "$work/loop_wrapper_tb.vvp" -s loop_wrapper_tb "$root"/rtl/*.sv \
  "$root/tests/cosim/loop_wrapper.sv" "$root/tests/cosim/loop_wrapper_tb.sv"
cd "$work"
vvp -n loop_wrapper_tb.vvp > loop_wrapper_tb.log
cat loop_wrapper_tb.log
grep -q '^wrapper_failures = [0-9][0-9]*$' loop_wrapper_tb.log
