"""Space beside wide metal lines on a GDS: the kit's rules M1.e, M1.f, Mn.e and Mn.f.

    wide_space.py GDS

Each rule asks a least space between a line wider than w and any metal on the same layer whose
edge faces it over a run of more than r. The wide parts are those left by shrinking the merged
metal by w/2 and growing it back, as in the kit's KLayout deck, and the space is measured from
them to all the metal of the layer, as the deck's separation check does, but with no edge
shielding another. The deck's check shields them, and on the drawn core it let through 25 slots of
0.18 and 0.2 um between a wide part and the rest of the same merged shape, which this check finds.
The values w, r and the space come from the kit's rule table under $PDK_ROOT.

Prints one line per rule and layer, "RULE = COUNT", a slot between two wide parts counted once,
and the centre and space of the first slots of each. Exits 1 on any space below its rule, and 2
when the file, its one top cell or the rule table can't be read, or the top cell holds no metal.
"""
import json
import os
import sys

import klayout.db as db

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# metal layers (GDS layer, datatype) and the rule family that holds for each
METALS = [("M1", (8, 0), "M1"), ("M2", (10, 0), "Mn"), ("M3", (30, 0), "Mn"),
          ("M4", (50, 0), "Mn"), ("M5", (67, 0), "Mn")]
SHOWN = 5


def fail(message):
    print(f"wide_space: {message}", file=sys.stderr)
    sys.exit(2)


def rules():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), RULE_TABLE)
    try:
        with open(path) as f:
            table = json.load(f)["drc_rules"]
        return {family + "_" + letter: (float(table[f"{family}_{letter}"]), float(table[f"{family}_{letter}_w"]),
                                         float(table[f"{family}_{letter}_cr"]))
                for family in ("M1", "Mn") for letter in ("e", "f")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"no wide-line rules in {path}: {error!r}")


def main():
    if len(sys.argv) != 2:
        fail("usage: wide_space.py GDS")
    path = sys.argv[1]
    if not os.path.isfile(path):
        fail(f"no file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"can't read {path}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{path} has {len(tops)} top cells, not one")
    top, dbu = tops[0], layout.dbu
    table = rules()
    to_db = lambda um: int(round(um / dbu))

    # a layout with no metal at all is not a layout this check can judge
    metals = []
    for name, (layer, datatype), family in METALS:
        index = layout.find_layer(layer, datatype)
        metals.append((name, family, db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()))
    if all(metal.is_empty() for _, _, metal in metals):
        fail(f"{path} has no shape on Metal1 to Metal5")

    hits = 0
    for name, family, metal in metals:
        metal.merge()
        for letter in ("e", "f"):
            space, width, run = table[f"{family}_{letter}"]
            wide = metal.sized(-to_db(width / 2)).sized(to_db(width / 2))
            pairs = metal.separation_check(wide, to_db(space), False, db.Metrics.Euclidian, None,
                                           to_db(run) + 1, None, False)
            # each slot as its centre and space, from the bottom up; a slot between two wide parts
            # is found from each side, with the same centre
            found = sorted({(pair.bbox().center().y, pair.bbox().center().x, pair.distance())
                            for pair in pairs.each()})
            hits += len(found)
            print(f"{name}.{letter} = {len(found)}  (space {space} um beside lines wider than {width} um "
                  f"over more than {run} um)")
            for y, x, gap in found[:SHOWN]:
                print(f"  at ({x * dbu:.3f}, {y * dbu:.3f}) {gap * dbu:.3f} um")
            if len(found) > SHOWN:
                print(f"  and {len(found) - SHOWN} more")
    print(f"wide_space_violations = {hits}")
    sys.exit(1 if hits else 0)


if __name__ == "__main__":
    main()
