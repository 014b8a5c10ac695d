#!/bin/sh
# exits non-zero only when the test cannot run
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-$root/build/rtl}
mkdir -p "$work"
iverilog -g2012 -o "$work/reset_tb.vvp" -s reset_tb "$root"/rtl/*.sv "$root/tests/rtl/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" > "$work/reset_tb.log"
cat "$work/reset_tb.log"
grep -q '^reset_unknowns = [0-9][0-9]*$' "$work/reset_tb.log"
