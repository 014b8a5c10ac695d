#!/usr/bin/env bash
set -euo pipefail

missing=()
for tool in cmake g++ make python3; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -q
    apt-get install -y -q "${missing[@]}"
fi

for tool in ngspice signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
pdk_root=${PDK_ROOT:-/opt/pdk}
[ -d "$pdk_root/ihp-sg13g2" ] || { echo "setup: no ihp-sg13g2 kit under $pdk_root" >&2; exit 1; }
