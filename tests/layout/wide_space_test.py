"""Known-answer test of scripts/wide_space.py on one case of tests/cases/layout.

    wide_space_test.py CASE.rects SCRIPT WORKDIR

A case file holds, after its comment lines:
    rect LAYER X0 Y0 X1 Y1     a rectangle in um on M1 to M5 or Activ, in the current cell
    cell NAME                  later rectangles go into a new top cell NAME
    raw TEXT                   the file handed over is TEXT, not a GDS
    missing                    no file is handed over
    pdk_root .                 PDK_ROOT is the case folder, which holds no rule table
    expect exit N              the script's exit status
    expect RULE = N            a line of the script's output
    expect line TEXT           a location line of the output, leading spaces aside
Every expect must hold, and a case must expect an exit status.
"""
import os
import subprocess
import sys

import klayout.db as db

LAYERS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "Activ": (1, 0)}


def main():
    case, script, workdir = sys.argv[1:4]
    name = os.path.splitext(os.path.basename(case))[0]
    os.makedirs(workdir, exist_ok=True)
    gds = os.path.join(workdir, name + ".gds")
    if os.path.exists(gds):
        os.remove(gds)
    env = dict(os.environ)
    expected_exit, expected_lines = None, []
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    raw = missing = False

    with open(case) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] == "rect" and len(words) == 6 and words[1] in LAYERS:
                x0, y0, x1, y1 = map(float, words[2:])
                cell.shapes(layout.layer(*LAYERS[words[1]])).insert(db.DBox(x0, y0, x1, y1))
            elif words[0] == "cell" and len(words) == 2:
                cell = layout.create_cell(words[1])
            elif words[0] == "raw":
                raw = line.split(None, 1)[1]
            elif words == ["missing"]:
                missing = True
            elif words == ["pdk_root", "."]:
                env["PDK_ROOT"] = os.path.dirname(os.path.abspath(case))
            elif words[:2] == ["expect", "exit"] and len(words) == 3:
                expected_exit = int(words[2])
            elif words[:2] == ["expect", "line"]:
                expected_lines.append(" ".join(words[2:]))
            elif words[0] == "expect" and len(words) == 4 and words[2] == "=":
                expected_lines.append(" ".join(words[1:]))
            else:
                sys.exit(f"{case}:{number}: unread line: {line.rstrip()}")
    if expected_exit is None:
        sys.exit(f"{case}: no expected exit status")

    if raw:
        with open(gds, "w") as f:
            f.write(raw)
    elif not missing:
        layout.write(gds)
    result = subprocess.run([sys.executable, script, gds], env=env, capture_output=True, text=True)
    print(result.stdout, end="")
    print(result.stderr, end="", file=sys.stderr)

    # a count line is "RULE = N  (...)"; compare its leading words only
    lines = [line.strip() for line in result.stdout.splitlines()]
    heads = {line.split("  (")[0] for line in lines} | set(lines)
    failures = [f"exit {result.returncode}, expected {expected_exit}"] if result.returncode != expected_exit else []
    failures += [f"no line '{want}'" for want in expected_lines if want not in heads]
    for failure in failures:
        print(f"{name}: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
