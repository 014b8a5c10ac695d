import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
AREAS = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("cannot read the value " + text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def joined_lines(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(lines):
    """fingers with the same gate, bulk, width, length and pair of source and drain nets become one device"""
    devices = {}
    order = []
    others = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or fields[5] not in MOS:
            others.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        parameters = dict(field.split("=", 1) for field in fields[6:])
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in parameters:
                raise ValueError("no %s on %s" % (name, fields[0]))
        for name in ("ng", "m"):
            if parameters.get(name, "1") != "1":
                raise ValueError("%s=%s on %s, where one finger was expected" % (name, parameters[name], fields[0]))

        # the fingers stay separate copies through m, not fingers of one device through ng,
        # because the kit divides the outer fringe capacitance by ng
        key = (model, gate, bulk, parameters["w"], parameters["l"], frozenset((drain, source)))
        if key not in devices:
            rest = {k: v for k, v in parameters.items() if k not in ("ng", "m", "ad", "as", "pd", "ps")}
            devices[key] = {"drain": drain, "source": source, "copies": 0, "ad": 0.0, "as": 0.0,
                            "pd": 0.0, "ps": 0.0, "rest": rest}
            order.append(key)
        device = devices[key]
        device["copies"] += 1
        flipped = drain != device["drain"]
        for name in ("ad", "as", "pd", "ps"):
            device[AREAS[name] if flipped else name] += value(parameters[name])
    return others, [(key, devices[key]) for key in order]


def main(source, target):
    lines = joined_lines(source)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(source + " holds no subcircuit")
    others, merged = merge(lines)
    ends = next(k for k, line in enumerate(others) if line.lower().startswith(".ends"))
    out = others[:ends]
    for index, ((model, gate, bulk, _, _, _), device) in enumerate(merged):
        rest = " ".join("%s=%s" % item for item in device["rest"].items())

        # junction areas and perimeters are given for one copy
        copies = device["copies"]
        out.append("XM%d %s %s %s %s %s %s m=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" % (
            index, device["drain"], gate, device["source"], bulk, model, rest, copies,
            device["ad"] / copies * 1e12, device["as"] / copies * 1e12, device["pd"] / copies * 1e6,
            device["ps"] / copies * 1e6))
    out += others[ends:]
    with open(target, "w") as handle:
        handle.write("* parallel fingers merged by scripts/merge_fingers.py from " + source + "\n")
        handle.write("\n".join(out) + "\n")
    print("%s: %d fingers into %d devices" % (target, sum(d["copies"] for _, d in merged), len(merged)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
