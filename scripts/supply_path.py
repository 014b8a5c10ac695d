import argparse
import concurrent.futures
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

LINES = ["vbn", "vbf", "vbp", "v_low", "vbn_ref"]
SAVED = ["v(clk_out)", "v(vdd)"] + [f"v({line})" for line in LINES]
STEP_CYCLES = 6
COUNT = 14e-9
SHORT_WINDOW = 60e-9
LONG_WINDOW = 1e-6
STEP_AT = 150e-9
RAMP = 10e-9
TRACK = 10e-9

# a held line keeps its pre-step value plus this share of the supply step, 0 against ground and 1
# against vdd, because the loads and v_low are referred to vdd
CASES = [
    ("none", []),
    ("vbn", [("vbn", 0.0)]),
    ("vbf", [("vbf", 0.0)]),
    ("vbp", [("vbp", 0.0)]),
    ("vbp from vdd", [("vbp", 1.0)]),
    ("v_low", [("v_low", 0.0)]),
    ("v_low from vdd", [("v_low", 1.0)]),
    ("vbn_ref", [("vbn_ref", 0.0)]),
]


class PathError(Exception):
    pass


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise PathError(f"{what}: {len(found)} matches of {pattern!r}")
    return found[0]


def pwl_values(stimulus, source):
    body = one(rf"^{source} \S+ 0 pwl\(([^)]*)\)", stimulus, f"stimulus {source}")
    numbers = [float(word) for word in body.replace("+", " ").split()]
    return numbers[1::2]


# the bench's own deck at the step, with its stimulus, stop and saves replaced
def bench_deck(run):
    deck = (run / "steps" / "vco_tran.sp").read_text()
    stimulus = (run / "steps" / "stimulus.sp").read_text()
    band = pwl_values(stimulus, "vcode")[-1]
    vctrl = pwl_values(stimulus, "vcontrol")[-1]
    supplies = pwl_values(stimulus, "vsupply")
    if len(set(supplies)) != 2:
        raise PathError(f"{run}: supply steps {supplies} are not one step out and back")
    vdd = float(one(r"^\.param vdd=(\S+)", (run / "header.spice").read_text(), "header vdd"))
    if abs(supplies[0] - vdd) > 1e-9:
        raise PathError(f"{run}: the step starts at {supplies[0]} V, not the corner's {vdd} V")
    other = next(value for value in supplies if value != vdd)
    one(r"^(\.include \S+/steps/stimulus\.sp)$", deck, "deck stimulus")
    one(r"^(wrdata tran\.txt v\(clk_out\))$", deck, "deck wrdata")
    one(r"^(xcore .* vco_core)$", deck, "deck core")
    return deck, band, vctrl, vdd, other


def hold_lines(line, share):
    tracked = f"v({line})-{share:.6g}*v(vdd)"
    forced = f"v(held_{line})+{share:.6g}*v(vdd)"
    return "\n".join([
        f"bsense_{line} sense_{line} 0 v = {tracked}",
        f"strack_{line} sense_{line} track_{line} track 0 switch_hold",
        f"rtrack_{line} track_{line} held_{line} 10k",
        f"chold_{line} held_{line} 0 1p",
        f"bforce_{line} force_{line} 0 v = {forced}",
        f"sforce_{line} force_{line} {line} force 0 switch_hold",
    ])


def write_case(folder, run, deck, held, band, vctrl, vdd, other):
    folder.mkdir(parents=True, exist_ok=True)
    stop = STEP_AT + LONG_WINDOW + 2e-9
    edge = 10e-12
    stimulus = "\n".join([
        f"vcode code 0 {band:.9g}",
        f"vcontrol vctrl 0 {vctrl:.9g}",
        f"vsupply vdd 0 pwl(0 {vdd:.9g} {STEP_AT:.9g} {vdd:.9g} {STEP_AT + RAMP:.9g} {other:.9g})",
        "vhold hold_in 0 0",
        f"vtrack track 0 pwl(0 1 {STEP_AT:.9g} 1 {STEP_AT + edge:.9g} 0)",
        f"vforce force 0 pwl(0 0 {STEP_AT:.9g} 0 {STEP_AT + edge:.9g} 1)",
        ".model switch_hold sw vt=0.5 vh=0 ron=0.1 roff=1e15",
    ] + [hold_lines(line, share) for line, share in held]) + "\n"
    (folder / "stimulus.sp").write_text(stimulus)

    text = re.sub(r"^\.include \S+/steps/stimulus\.sp$", f".include {(folder / 'stimulus.sp').resolve()}",
                  deck, flags=re.MULTILINE)
    text = re.sub(r"stop=\S+", f"stop={stop:.6g}", text)
    text = re.sub(r"^wrdata tran\.txt v\(clk_out\)$", "wrdata tran.txt " + " ".join(SAVED), text,
                  flags=re.MULTILINE)
    (folder / "vco_tran.sp").write_text(text)
    shutil.copy(run / "steps" / ".spiceinit", folder / ".spiceinit")


def run_case(folder):
    (folder / "tran.txt").unlink(missing_ok=True)
    with open(folder / "vco_tran.log", "w") as log:
        status = subprocess.call(["ngspice", "-b", "vco_tran.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = (folder / "vco_tran.log").read_text(errors="replace")
    if status != 0:
        raise PathError(f"ngspice failed on {folder}, status {status}")
    for marker in ("Error", "error:", "Timestep too small"):
        if marker in text:
            raise PathError(f"ngspice reported {marker!r} in {folder / 'vco_tran.log'}")


def read_table(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[: len(SAVED) + 1] != ["time"] + SAVED:
        raise PathError(f"{path}: columns {header}")
    columns = {name: [] for name in header}
    for line in lines[1:]:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise PathError(f"{path}: row of {len(words)} values")
        for name, word in zip(header, words):
            columns[name].append(float(word))
    return columns


def rising_edges(time, values, threshold):
    edges = []
    for k in range(1, len(time)):
        if values[k - 1] < threshold <= values[k]:
            fraction = (threshold - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def window_hz(edges, start, end, what):
    inside = [edge for edge in edges if start <= edge <= end]
    if len(inside) < 3:
        raise PathError(f"{what}: {len(inside)} edges from {start:.4g} to {end:.4g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def largest(edges, settled, start, end, what):
    worst = None
    for k in range(len(edges) - STEP_CYCLES):
        if edges[k] < start or edges[k + STEP_CYCLES] > end:
            continue
        pct = 100.0 * (STEP_CYCLES / (edges[k + STEP_CYCLES] - edges[k]) - settled) / settled
        if worst is None or abs(pct) > abs(worst):
            worst = pct
    if worst is None:
        raise PathError(f"{what}: no span of {STEP_CYCLES} cycles from {start:.4g} to {end:.4g} s")
    return worst


def mean_in(time, values, start, end, what):
    inside = [value for stamp, value in zip(time, values) if start <= stamp <= end]
    if not inside:
        raise PathError(f"{what}: no samples from {start:.4g} to {end:.4g} s")
    return sum(inside) / len(inside)


def measure(folder, vdd):
    table = read_table(folder / "tran.txt")
    time = table["time"]
    if time[-1] < STEP_AT + LONG_WINDOW:
        raise PathError(f"{folder}: transient stopped at {time[-1]:.4g} s")
    edges = rising_edges(time, table["v(clk_out)"], 0.5 * vdd)
    settled = window_hz(edges, STEP_AT - COUNT, STEP_AT, f"{folder} before the step")
    after = window_hz(edges, STEP_AT + LONG_WINDOW - COUNT, STEP_AT + LONG_WINDOW, f"{folder} at 1 us")
    figures = {
        "settled_mhz": 1e-6 * settled,
        "short_pct": largest(edges, settled, STEP_AT, STEP_AT + SHORT_WINDOW, f"{folder} 60 ns"),
        "long_pct": largest(edges, settled, STEP_AT, STEP_AT + LONG_WINDOW, f"{folder} 1 us"),
        "end_pct": 100.0 * (after - settled) / settled,
    }
    for line in LINES:
        name = f"v({line})"
        before = mean_in(time, table[name], STEP_AT - COUNT, STEP_AT, f"{folder} {line}")
        short = mean_in(time, table[name], STEP_AT + SHORT_WINDOW - COUNT, STEP_AT + SHORT_WINDOW,
                        f"{folder} {line}")
        late = mean_in(time, table[name], STEP_AT + LONG_WINDOW - COUNT, STEP_AT + LONG_WINDOW,
                       f"{folder} {line}")
        figures[line] = (before, 1e3 * (short - before), 1e3 * (late - before))
    return figures


def main():
    parser = argparse.ArgumentParser(description="vco supply step with each bias line held in turn")
    parser.add_argument("run", type=Path, help="folder of a vco bench run at one corner")
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--cases", nargs="*", help="names of the cases to run, all by default")
    arguments = parser.parse_args()

    try:
        deck, band, vctrl, vdd, other = bench_deck(arguments.run)
        cases = [case for case in CASES if not arguments.cases or case[0] in arguments.cases]
        if arguments.cases and len(cases) != len(arguments.cases):
            raise PathError(f"unknown case among {arguments.cases}")
        folders = {}
        for name, held in cases:
            folder = arguments.out / name.replace(", ", "_").replace(" ", "_")
            write_case(folder, arguments.run, deck, held, band, vctrl, vdd, other)
            folders[name] = folder
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 2))) as pool:
            for future in [pool.submit(run_case, folder) for folder in folders.values()]:
                future.result()
        results = {name: measure(folder, vdd) for name, folder in folders.items()}
    except (PathError, OSError, ValueError) as error:
        print(f"supply_path: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.run}: band {band:.0f}, vctrl {vctrl:.3f} V, supply {vdd:.3f} to {other:.3f} V "
          f"in {1e9 * RAMP:.0f} ns at {1e9 * STEP_AT:.0f} ns")
    print(f"{'held':<20} {'settled MHz':>11} {'60 ns %':>8} {'1 us %':>8} {'at 1 us %':>9}")
    for name, figures in results.items():
        values = [figures["settled_mhz"], figures["short_pct"], figures["long_pct"], figures["end_pct"]]
        if not all(math.isfinite(value) for value in values):
            print(f"supply_path: {name}: a figure is not finite", file=sys.stderr)
            return 1
        print(f"{name:<20} {values[0]:11.2f} {values[1]:+8.3f} {values[2]:+8.3f} {values[3]:+9.3f}")
    print("lines with nothing held: before (V), change at 60 ns and at 1 us (mV)")
    if "none" in results:
        for line in LINES:
            before, short, late = results["none"][line]
            print(f"  {line:<8} {before:.4f} {short:+8.2f} {late:+8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
