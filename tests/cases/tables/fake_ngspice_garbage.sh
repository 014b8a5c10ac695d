#!/bin/sh
# writes a malformed file wherever the deck asks for wrdata output
for output in $(awk '$1 == "wrdata" { print $2 }' "$2"); do
    printf 'v-sweep i(vd)\n0.0 1.0e-6 2.0\n' > "$output"
done
