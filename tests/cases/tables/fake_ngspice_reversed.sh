#!/bin/sh
# writes a full dc sweep whose currents all flow the wrong way, as with the drain and source swapped
awk '$1 == "dc" { start = $3; stop = $4; step = $5 }
$1 == "wrdata" {
    header = "v-sweep"
    for (i = 3; i <= NF; i++) header = header " " $i
    print header > $2
    points = int((stop - start) / step + 0.5)
    for (k = 0; k <= points; k++) {
        row = start + k * step
        for (i = 3; i <= NF; i++) row = row " " 1e-6 * (k + 1)
        print row > $2
    }
}' "$2"
