import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: noise_plot.py PHASE_NOISE_CSV OUTPUT_PNG")
    with open(sys.argv[1]) as handle:
        rows = list(csv.DictReader(handle))
    if not rows or "offset_hz" not in rows[0] or "total" not in rows[0]:
        raise SystemExit(f"{sys.argv[1]}: no offset_hz and total columns")

    offset = [float(row["offset_hz"]) for row in rows]
    sources = [name for name in rows[0] if name not in ("offset_hz", "total")]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    for name in sources:
        axes.semilogx(offset, [float(row[name]) for row in rows], linewidth=1.0, label=name)
    axes.semilogx(offset, [float(row["total"]) for row in rows], "k", linewidth=2.0, label="total")

    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("Locked output at tt, estimate from simulated sensitivities", fontsize=10)
    axes.set_xlim(offset[0], offset[-1])
    top = max(float(row["total"]) for row in rows)
    axes.set_ylim(top - 70, top + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(sys.argv[2]))


main()
