import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_csv(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def preset_band(run):
    for line in (run / "command.log").read_text().splitlines():
        match = re.match(r"preset band (\d+),", line)
        if match:
            return int(match.group(1))
    raise SystemExit(f"no preset band in {run / 'command.log'}")


def tuning_plot(run, output):
    points = read_csv(run / "tuning.csv")
    bands = {}
    for point in points:
        bands.setdefault(int(point["band"]), []).append(
            (float(point["vctrl_v"]), float(point["frequency_mhz"])))
    preset = preset_band(run)

    figure, axis = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for band in sorted(bands):
        if len(bands[band]) < 3:
            continue
        vctrl, mhz = zip(*sorted(bands[band]))
        style = "o-" if band == preset else "o--"
        label = f"band {band}" + (" (preset)" if band == preset else "")
        axis.plot(vctrl, mhz, style, label=label, linewidth=1.5 if band == preset else 0.8)
    axis.axhline(800, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("clk_out (MHz)")
    axis.set_title(f"tuning near 800 MHz, {run.name}, extracted core")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def lock_plot(run, output):
    loop = read_wrdata(run / "loop.txt")
    errors = read_csv(run / "detector_error.csv")
    step = max(1, len(loop["time"]) // 4000)
    time_us = [value * 1e6 for value in loop["time"][::step]]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), dpi=110, sharex=True)
    top.plot(time_us, loop["v(vctrl)"][::step], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.grid(True, linewidth=0.3)
    bottom.plot([float(row["time_s"]) * 1e6 for row in errors],
                [float(row["error_s"]) * 1e9 for row in errors], ".-", markersize=3)
    bottom.axhspan(-0.2, 0.2, color="green", alpha=0.15)
    bottom.set_ylabel("detector error (ns)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(f"lock at N = 16, {run.name}, extracted core")
    figure.tight_layout()
    figure.savefig(output)


def agreement_plot(run, output):
    transistor = read_csv(run / "detector_error.csv")
    model = read_csv(run / "model_error.csv")
    start = float(transistor[0]["time_s"])

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=110)
    for rows, style, label in ((transistor, ".-", "transistors"), (model, "-", "model")):
        axis.plot([(float(row["time_s"]) - start) * 1e6 for row in rows],
                  [float(row["error_s"]) * 1e9 for row in rows], style, markersize=3,
                  linewidth=1.0, label=label)
    axis.axhspan(-0.2, 0.2, color="green", alpha=0.15)
    axis.set_xlabel("time after the step (us)")
    axis.set_ylabel("detector error (ns)")
    axis.set_title(f"phase step at N = 16, {run.name}, extracted core and model")
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    run = Path(sys.argv[1])
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/plots")
    folder.mkdir(parents=True, exist_ok=True)
    tuning_plot(run, folder / f"tuning_{run.name}.png")
    lock_plot(run, folder / f"lock_{run.name}.png")
    if (run / "model_error.csv").exists():
        agreement_plot(run, folder / f"agreement_{run.name}.png")


if __name__ == "__main__":
    main()
