#!/usr/bin/env python3

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROW_FILES = ["signoff/velring.limits.toml", "signoff/velring.toml",
             "signoff/vco_core.limits.toml", "signoff/vco_core.toml"]


def load_rows(root):
    rows = []
    for name in ROW_FILES:
        with open(root / name, "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def printed_figures(log, bench, crossing):
    # signoff sim sums up a run in one line: "BENCH CORNER: name=value, name=value"
    prefix = f"{bench} {crossing}: "
    for line in log.splitlines():
        if line.startswith(prefix):
            figures = {}
            for item in line[len(prefix):].split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    figures[name.strip()] = None
            return figures
    return None


def bench_figures(runs, bench, crossing):
    # the summary line leaves figures out past its length, so rows are read from the bench's own log
    folder = runs / f"{bench}_{crossing}" / "spec" / bench / crossing
    figures = {}
    for name in ["command.log", "run.log"]:
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$", line)
            if match:
                try:
                    figures.setdefault(match.group(1), []).append(float(match.group(2)))
                except ValueError:
                    pass
    return figures


def judge(row, value):
    met = True
    if "min" in row and not value >= row["min"]:
        met = False
    if "max" in row and not value <= row["max"]:
        met = False
    return met


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    unit = row.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def run_record(runs, bench, crossing):
    stem = runs / f"{bench}_{crossing}"
    log = stem.with_suffix(".log").read_text(errors="replace") if stem.with_suffix(".log").exists() else None
    status = stem.with_suffix(".status").read_text().strip() if stem.with_suffix(".status").exists() else None
    cpu = None
    timing = stem.with_suffix(".time")
    if timing.exists():
        fields = timing.read_text().split()
        try:
            cpu = (float(fields[-3]) + float(fields[-2]), float(fields[-1]))
        except (IndexError, ValueError):
            cpu = None
    return log, status, cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--crossings", nargs="+", required=True)
    arguments = parser.parse_args()

    root = Path.cwd()
    rows = load_rows(root)
    failed = []
    misses = []

    for bench in arguments.benches:
        bench_rows = [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]
        for crossing in arguments.crossings:
            print(f"== {bench} at {crossing}")
            log, status, cpu = run_record(arguments.runs, bench, crossing)
            if log is None or status is None:
                print("  no run")
                failed.append(f"{bench} at {crossing}: no run")
                continue
            if cpu is not None:
                print(f"  cpu {cpu[0]:.0f} s, wall {cpu[1]:.0f} s, signoff sim exit {status}")
            else:
                print(f"  no cpu time, signoff sim exit {status}")
                failed.append(f"{bench} at {crossing}: no cpu time")
            if status != "0":
                failed.append(f"{bench} at {crossing}: signoff sim exit {status}")
            figures = printed_figures(log, bench, crossing)
            if figures is None:
                print("  no figures printed")
                failed.append(f"{bench} at {crossing}: no figures printed")
                continue
            netlists = [line for line in log.splitlines() if line.startswith("Not a sign-off.")]
            if netlists:
                print("  " + netlists[-1])
            print("  printed: " + ", ".join(f"{name}={value:g}" if value is not None else f"{name}=?"
                                             for name, value in figures.items()))

            logged = bench_figures(arguments.runs, bench, crossing)
            for row in bench_rows:
                name = row["name"]
                figure = row["figure"].split(".", 1)[1]
                if row.get("corners"):
                    print(f"  row {name}: held at {', '.join(row['corners'])} only")
                    continue
                values = logged.get(figure, [])
                if not values or any(math.isnan(value) for value in values):
                    print(f"  row {name}: no {figure}")
                    failed.append(f"{bench} at {crossing}: no {figure}")
                    continue
                # every value printed under the name is judged, and the first one that misses is shown
                value = next((value for value in values if not judge(row, value)), values[-1])
                met = judge(row, value)
                verdict = "met" if met else "MISSED"
                stretch = ", stretch row" if row.get("stretch") else ""
                print(f"  row {name}: {verdict}, {figure} = {value:g} ({limit_text(row)}){stretch}")
                if not met and not row.get("stretch"):
                    misses.append(f"{name} at {crossing}: {value:g} ({limit_text(row)})")

    print()
    print(f"{len(misses)} rows missed" + (":" if misses else ""))
    for miss in misses:
        print(f"  {miss}")
    if failed:
        print(f"{len(failed)} runs or figures failed:")
        for failure in failed:
            print(f"  {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
