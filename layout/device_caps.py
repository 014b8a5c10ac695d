import sys

import gdstk

from vco_core import Box, Mos, label, ring

# the delay cell's main pair, drawn alone by the core's own device routine
WIDTH = 160
LENGTH = 0.13
FINGERS = 16

SPINE = 0.3
REACH = 0.6
MARGIN = 1.0


def draw_pair(lib):
    cell = lib.new_cell("device_pair")
    mos = Mos(cell, "n", WIDTH, LENGTH, FINGERS, 0.0, 0.0)
    w = mos.finger_width

    # sources to a metal2 spine on the left, drains to one on the right
    sources = mos.comb(cell, mos.sources, "left", [w / 4], SPINE, REACH)
    drains = mos.comb(cell, mos.drains, "right", [3 * w / 4], SPINE, REACH)
    label(cell, 2, sources, "s")
    label(cell, 2, drains, "d")
    label(cell, 1, mos.gate, "g")

    # substrate ring
    inner = Box(sources.x0 - MARGIN, mos.outline.y0 - MARGIN, drains.x1 + MARGIN, mos.gate.y1 + MARGIN)
    outer = ring(cell, "p", inner)
    label(cell, 1, Box(outer.x0, outer.y0, outer.x1, inner.y0), "b")
    return cell


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_pair(lib)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("device_pair %.2f x %.2f um" % (x1 - x0, y1 - y0))
