#!/bin/sh
# route violations and the worst setup and hold slack of the corners, from the flow's own reports
# usage: read_reports.sh ROUTE_LOG DRC_REPORT CORNER_REPORT...
set -eu

if [ $# -lt 3 ]; then
  echo "read_reports: usage: read_reports.sh ROUTE_LOG DRC_REPORT CORNER_REPORT..." >&2
  exit 2
fi
route_log=$1
drc_report=$2
shift 2

for file in "$route_log" "$drc_report" "$@"; do
  if [ ! -f "$file" ]; then
    echo "read_reports: no $file" >&2
    exit 1
  fi
done

# the router's last count, checked against the markers it wrote
logged=$(awk '/\[INFO DRT-0199\] +Number of violations = / { sub(/.*= */, ""); sub(/\.$/, ""); count = $0; seen = 1 }
  END { if (seen && count ~ /^[0-9]+$/) print count }' "$route_log")
if [ -z "$logged" ]; then
  echo "read_reports: no violation count in $route_log" >&2
  exit 1
fi
markers=$(grep -c '^violation type:' "$drc_report" || true)
if [ "$logged" != "$markers" ]; then
  echo "read_reports: $route_log counts $logged violations and $drc_report holds $markers" >&2
  exit 1
fi

corners=$(mktemp)
trap 'rm -f "$corners"' EXIT

# one report a corner, every line known, each slack once
for report in "$@"; do
  awk -v file="$report" '
    function fail(message) { print "read_reports: " file ": " message > "/dev/stderr"; failed = 1; exit 1 }
    /^corner [A-Za-z0-9_]+$/ { corner = $2; next }
    /^(library|parasitics|clocks) / { next }
    /^worst slack (max|min) / {
      if (NF != 4 || $4 !~ /^-?[0-9]+\.[0-9]+$/ || $4 + 0 > 1000 || $4 + 0 < -1000) fail("garbled line: " $0)
      if (($3 in slack)) fail("two " $3 " slacks")
      slack[$3] = $4
      next
    }
    { fail("unknown line: " $0) }
    END {
      if (failed) exit 1
      if (corner == "") fail("no corner name")
      if (!("max" in slack)) fail("no setup slack")
      if (!("min" in slack)) fail("no hold slack")
      print corner, slack["max"], slack["min"]
    }' "$report" >> "$corners" || exit 1
done

awk -v violations="$logged" '
  { printf "corner %s: setup slack %s ns, hold slack %s ns\n", $1, $2, $3
    if (NR == 1 || $2 + 0 < setup) setup = $2 + 0
    if (NR == 1 || $3 + 0 < hold) hold = $3 + 0 }
  END {
    printf "route_violations = %d\n", violations
    printf "setup_slack_ns = %.4f\n", setup
    printf "hold_slack_ns = %.4f\n", hold
  }' "$corners"
