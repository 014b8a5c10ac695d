import math
import os
import re
import subprocess
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# gate and drain at 0.6 V, source and bulk on their rail
BIAS = 0.6
FREQUENCY = 1e6
REFERENCE_FF = 100.0

VARIANTS = ["fingers", "merged", "schematic", "ng_pre1", "ng_pre0", "wiring"]
TITLES = {
    "fingers": "(a) Magic's fingers",
    "merged": "(b) merged",
    "schematic": "(c) schematic device",
    "ng_pre1": "ng fingers, pre_layout=1",
    "ng_pre0": "ng fingers, pre_layout=0",
    "wiring": "Magic's wiring alone",
}


class CheckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise CheckError(name + " is not set")
    return value


def subcircuits(path):
    blocks = {}
    current = None
    with open(path) as handle:
        for line in handle.read().splitlines():
            lower = line.strip().lower()
            if lower.startswith(".subckt"):
                current = line.split()[1]
                blocks[current] = [line]
            elif current is not None:
                blocks[current].append(line)
                if lower.startswith(".ends"):
                    current = None
    if current is not None:
        raise CheckError("%s: subcircuit %s has no .ends" % (path, current))
    return blocks


def is_device(line):
    fields = line.split()
    return len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MOS


def scaled(text, factor):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise CheckError("cannot read the value " + text)
    return "%.6g%s" % (float(match.group(1)) * factor, match.group(2))


def as_fingers(line, pre_layout):
    """a merged device of m copies written as one device of ng fingers, as the merge did before"""
    fields = line.split()
    parameters = dict(field.split("=", 1) for field in fields[6:])
    if "m" not in parameters:
        raise CheckError("no m on the merged device " + fields[0])
    copies = int(parameters.pop("m"))
    for name in ("w", "ad", "as", "pd", "ps"):
        parameters[name] = scaled(parameters[name], copies)
    parameters["ng"] = str(copies)
    parameters["pre_layout"] = pre_layout
    return " ".join(fields[:6] + ["%s=%s" % item for item in parameters.items()])


def block(netlists, name, path):
    if name not in netlists:
        raise CheckError("no subcircuit %s in %s" % (name, path))
    lines = netlists[name]
    if not any(is_device(line) for line in lines):
        raise CheckError("%s in %s holds no device" % (name, path))
    return lines


def variants(cells, extracted_path, merged_path, schematic_path):
    extracted = subcircuits(extracted_path)
    merged = subcircuits(merged_path)
    schematic = subcircuits(schematic_path)
    texts = {variant: [] for variant in VARIANTS}
    kinds = {}
    for name in cells:
        fingers = block(extracted, name, extracted_path)
        joined = block(merged, name, merged_path)
        drawn = block(schematic, name, schematic_path)
        texts["fingers"] += fingers
        texts["merged"] += joined
        texts["schematic"] += drawn
        texts["ng_pre1"] += [as_fingers(line, "1") if is_device(line) else line for line in joined]
        texts["ng_pre0"] += [as_fingers(line, "0") if is_device(line) else line for line in joined]
        texts["wiring"] += [line for line in fingers if not is_device(line)]
        models = {line.split()[5] for line in drawn if is_device(line)}
        if len(models) != 1:
            raise CheckError("%s: one kind of device expected, found %s" % (name, sorted(models)))
        kinds[name] = "p" if models.pop() == "sg13_lv_pmos" else "n"
    return {variant: "\n".join(lines) + "\n" for variant, lines in texts.items()}, kinds


def deck(header, netlist, kinds, supply):
    lines = ["gate and drain capacitance at %.2f V" % BIAS, ".include " + header, ".include " + netlist]
    for name, kind in kinds.items():
        rail = 0.0 if kind == "n" else supply
        lines += ["vg_%s g_%s 0 dc %g ac 1" % (name, name, BIAS),
                  "vd_%s d_%s 0 dc %g ac 0" % (name, name, BIAS),
                  "vs_%s s_%s 0 dc %g" % (name, name, rail),
                  "vb_%s b_%s 0 dc %g" % (name, name, rail),
                  "x%s d_%s g_%s s_%s b_%s %s" % (name, name, name, name, name, name)]

    # a known capacitor read the same way
    lines += ["vreference r 0 dc %g ac 1" % BIAS, "creference r 0 %gf" % REFERENCE_FF]

    # gate driven first, then drain, every other node held
    omega = 2 * math.pi * FREQUENCY
    control = [".control", "set num_threads=1", "ac lin 1 %g %g" % (FREQUENCY, FREQUENCY)]
    for name in kinds:
        control += ["let cgg_%s = 1e15*imag(-i(vg_%s))/%.12g" % (name, name, omega),
                    "echo cgg_%s = $&cgg_%s" % (name, name),
                    "alter @vg_%s[acmag] = 0" % name, "alter @vd_%s[acmag] = 1" % name]
    control += ["let reference_gate = 1e15*imag(-i(vreference))/%.12g" % omega,
                "echo reference_gate = $&reference_gate", "ac lin 1 %g %g" % (FREQUENCY, FREQUENCY)]
    for name in kinds:
        control += ["let cdd_%s = 1e15*imag(-i(vd_%s))/%.12g" % (name, name, omega),
                    "echo cdd_%s = $&cdd_%s" % (name, name)]
    control += ["let reference_drain = 1e15*imag(-i(vreference))/%.12g" % omega,
                "echo reference_drain = $&reference_drain", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run(folder, variant, text, header, kinds, supply):
    netlist = os.path.join(folder, variant + ".spice")
    with open(netlist, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, variant + ".sp"), "w") as handle:
        handle.write(deck(header, netlist, kinds, supply))
    log = os.path.join(folder, variant + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", variant + ".sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log) as handle:
        output = handle.read().splitlines()
    if status != 0:
        raise CheckError("ngspice failed on %s.sp (status %d), see %s" % (variant, status, log))
    for line in output:
        if "error" in line.lower() or "can't find" in line.lower():
            raise CheckError("ngspice reported '%s' in %s" % (line.strip(), log))

    figures = {}
    for line in output:
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CheckError("%s: cannot read '%s'" % (log, line.strip()))
    wanted = ["reference_gate", "reference_drain"] + ["%s_%s" % (kind, name) for name in kinds
                                                      for kind in ("cgg", "cdd")]
    for name in wanted:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise CheckError("%s: no %s" % (log, name))
        if not value > 0:
            raise CheckError("%s: %s is %g" % (log, name, value))
    for name in ("reference_gate", "reference_drain"):
        if abs(figures[name] / REFERENCE_FF - 1) > 1e-3:
            raise CheckError("%s: the %g fF reference reads %g fF" % (log, REFERENCE_FF, figures[name]))
    return figures


def main(merged_path, schematic_path, cells):
    header = environment("SIGNOFF_HEADER")
    extracted_path = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    supply = float(environment("SIGNOFF_VDD"))
    texts, kinds = variants(cells, extracted_path, merged_path, schematic_path)
    results = {variant: run(folder, variant, texts[variant], header, kinds, supply) for variant in VARIANTS}

    print("corner %s, gate and drain at %.2f V, %g MHz" % (environment("SIGNOFF_CORNER"), BIAS,
                                                           FREQUENCY / 1e6))
    print("ratios against (a); the device columns take Magic's wiring out of the extracted rows")
    print("%-12s %-26s %9s %9s %7s %7s %11s %11s %7s %7s" % (
        "cell", "netlist", "Cgg fF", "Cdd fF", "Cgg/a", "Cdd/a", "device Cgg", "device Cdd", "Cgg/a", "Cdd/a"))
    for name in cells:
        total = {variant: {kind: results[variant]["%s_%s" % (kind, name)] for kind in ("cgg", "cdd")}
                 for variant in VARIANTS}
        wiring = total["wiring"]
        alone = {variant: {kind: total[variant][kind] - (0.0 if variant == "schematic" else wiring[kind])
                           for kind in ("cgg", "cdd")} for variant in VARIANTS if variant != "wiring"}
        for variant in VARIANTS:
            row = "%-12s %-26s %9.2f %9.2f" % (name, TITLES[variant], total[variant]["cgg"], total[variant]["cdd"])
            if variant != "wiring":
                row += " %7.3f %7.3f %11.2f %11.2f %7.3f %7.3f" % (
                    total[variant]["cgg"] / total["fingers"]["cgg"], total[variant]["cdd"] / total["fingers"]["cdd"],
                    alone[variant]["cgg"], alone[variant]["cdd"],
                    alone[variant]["cgg"] / alone["fingers"]["cgg"], alone[variant]["cdd"] / alone["fingers"]["cdd"])
            print(row)

        short = name.replace("device_", "")
        for variant in VARIANTS:
            for kind in ("cgg", "cdd"):
                print("%s_%s_%s_ff = %.3f" % (short, kind, variant, total[variant][kind]))
        for variant in ("merged", "schematic"):
            for kind in ("cgg", "cdd"):
                print("%s_%s_%s_ratio = %.4f" % (short, kind, variant,
                                                 total[variant][kind] / total["fingers"][kind]))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print("usage: device_caps.py MERGED SCHEMATIC CELL...", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3:])
    except (CheckError, OSError, ValueError, KeyError) as error:
        print("device_caps: %s" % error, file=sys.stderr)
        sys.exit(1)
