import sys

import gdstk

from devices import Box, label, mos, ring

# the delay cell's main pair, drawn alone by the core's own device routine
FINGER = 10
LENGTH = 0.13
FINGERS = 16

SPINE = 0.3
REACH = 0.6
MARGIN = 1.0


def draw_pair(lib):
    cell = lib.new_cell("device_pair")
    device = mos(cell, "n", FINGER, LENGTH, FINGERS, 0.0, 0.0)

    # sources to a metal2 spine on the left, drains to one on the right
    sources = device.comb(cell, device.sources, "left", [FINGER / 4], SPINE, REACH)
    drains = device.comb(cell, device.drains, "right", [3 * FINGER / 4], SPINE, REACH)
    label(cell, 2, sources, "s")
    label(cell, 2, drains, "d")
    label(cell, 1, device.gate, "g")

    # substrate ring
    inner = Box(sources.x0 - MARGIN, device.outline.y0 - MARGIN, drains.x1 + MARGIN, device.gate.y1 + MARGIN)
    outer = ring(cell, "p", inner)
    label(cell, 1, Box(outer.x0, outer.y0, outer.x1, inner.y0), "b")
    return cell


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw_pair(lib)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = cell.bounding_box()
    print("device_pair %.2f x %.2f um" % (x1 - x0, y1 - y0))
