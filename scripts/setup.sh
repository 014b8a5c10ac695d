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

# gdstk for the layout script, from PyPI into the build tree; the kit's python gives klayout too
python=${PYTHON_EXE:-/opt/eda/bin/python3}
"$python" -c "import klayout.db" || { echo "setup: $python has no klayout module" >&2; exit 1; }
if ! PYTHONPATH=build/python "$python" -c "import gdstk" 2>/dev/null; then
    "$python" -m pip install --quiet --no-cache-dir --disable-pip-version-check --target build/python gdstk==1.0.2
fi
