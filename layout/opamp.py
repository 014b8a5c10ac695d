from devices import (M1, M2, M3, NWELL, PAD, R, Box, centred, column_stack, label, mos, rect, ring, snap, via,
                     via_stack)

RING_WIDTH = 0.5
EDGE = R["tap_psd"]
PAIR_PITCH = 1.38
LOAD_PITCH = 0.98
WELL_HALF = 4.55          # half the width inside the well's ring
RING_TO_BAR = 0.22        # nmos ring to the tail's bar
RING_TO_ROW = 0.32        # well ring to the load's bars
TAIL_TO_PAIR = 0.7


def draw_opamp(lib):
    cell = lib.new_cell("opamp")
    pins = {}
    floor = EDGE + RING_WIDTH
    width = snap(2 * (5 * PAIR_PITCH + 0.15 + 0.4 + floor))
    cx = width / 2
    row_x = cx - 4 * PAIR_PITCH - 0.15
    grow = R["tap_nwell"] + RING_WIDTH

    # tail, drains under the pair's sources, and the pair dummy AA BBBB AA dummy above
    # the pair's outer bar is raised to pass over the inner one
    tail = mos(cell, "n", 2.0, 1.0, 8, row_x, floor + RING_TO_BAR + R["bar"] + R["bar_gap"], "bottom")
    pair = mos(cell, "n", 8.0, 1.0, "DAABBBBAAD", row_x, snap(tail.activ.y1 + TAIL_TO_PAIR),
               {"A": ("top", 1), "B": "top", "D": ("top", 1)})
    columns = pair.columns

    # substrate ring, its bottom side is the vss rail
    outer = ring(cell, "p", Box(floor, floor, width - floor, snap(pair.top + R["bar_space"])), RING_WIDTH)
    pins["vss"] = (2, Box(0, 0, width, floor))

    # pmos load dummy A BB A dummy in its well, diode bar below, the well ring's top is the vdd rail
    well_y = snap(outer.y1 + R["well_space"])
    load = mos(cell, "p", 6.0, 0.6, "DAAAAD", cx - 2 * LOAD_PITCH - 0.15,
               snap(well_y + grow + RING_TO_ROW) + R["bar"] + R["bar_gap"], {"A": "bottom", "D": "top"})
    height = snap(load.top + RING_TO_ROW + grow)
    rect(cell, NWELL, cx - WELL_HALF - grow, well_y, cx + WELL_HALF + grow, height)
    well = Box(cx - WELL_HALF, well_y + grow, cx + WELL_HALF, height - grow)
    ring(cell, "n", well, RING_WIDTH)
    pins["vdd"] = (2, Box(0, well.y1, width, height))
    for name in ("vss", "vdd"):
        via(cell, 1, pins[name][1])

    # common node: tail drains straight up into the pair sources, tied along the gap
    gap = rect(cell, M1, columns[0].x0, tail.activ.y1 + 0.18, columns[-1].x1, pair.activ.y0 - 0.18)
    for t, p in zip(tail.strips[0::2], pair.sources):
        rect(cell, M1, t.x0, t.y1, t.x1, p.y0)
    for end in (columns[0], columns[-1]):
        rect(cell, M1, end.x0, gap.y0, end.x1, end.y0)

    # the end dummies' metal1 is the common node too, and runs down onto the bar: a 0.18 um slot
    # between them would break the 0.22 um space beside a wide line (M1.e)
    for outer, inner in ((columns[0], columns[1]), (columns[-1], columns[-2])):
        rect(cell, M1, min(outer.x0, inner.x0), gap.y1, max(outer.x1, inner.x1), pair.activ.y0)

    # tail sources down to the rail
    for s in tail.strips[1::2]:
        box = column_stack(cell, s, 2)
        rect(cell, M2, box.x0, floor / 2, box.x1, box.y1)

    # mirror: diode bar across to the pair's outer drains, load sources to vdd
    mirror_bar = load.gate
    mirror_x = [columns[2].cx, columns[8].cx]
    rect(cell, M1, mirror_x[0] - PAD, mirror_bar.y0, mirror_x[1] + PAD, mirror_bar.y1)
    for s in (load.columns[k] for k in (0, 1, 5, 6)):
        rect(cell, M1, s.x0, mirror_bar.y0, s.x1, s.y0)
    for s in (load.columns[k] for k in (2, 4)):
        rect(cell, M1, s.x0, s.y1, s.x1, well.y1)

    # pair drains, mirror columns at the sides and out columns at the centre
    drain_top = pair.activ.y1 - 0.1
    for x, k in zip(mirror_x, (2, 8)):
        column_stack(cell, columns[k])
        stack = centred(x, mirror_bar.cy, PAD)
        via_stack(cell, 1, 3, stack)
        rect(cell, M2, stack.x0, stack.y0 - 0.1, stack.x1, stack.y1 + 0.1)
        rect(cell, M3, stack.x0, drain_top, stack.x1, stack.y1)
    for k in (4, 6):
        column_stack(cell, columns[k])
    rect(cell, M3, columns[4].cx - PAD, drain_top - 0.5, columns[6].cx + PAD, drain_top)
    column_stack(cell, load.columns[3])
    rect(cell, M3, cx - 0.2, drain_top - 0.5, cx + 0.2, height)
    pins["out"] = (3, Box(cx - 0.2, height - 0.5, cx + 0.2, height))

    # inputs out to the left edge on metal2
    for name, bar in (("inn", pair.pads_of("B")[0]), ("inp", pair.pads_of("A")[0])):
        box = Box(bar.x0, bar.cy - PAD, bar.x0 + 0.36, bar.cy + PAD)
        via(cell, 1, box)
        rect(cell, M2, 0, box.y0, box.x1, box.y1)
        pins[name] = (3, Box(0, box.y0, 0.6, box.y1))
        via(cell, 2, pins[name][1])

    # bias out to the right edge on metal3
    bar = tail.gate
    box = Box(bar.x1 - 0.5, bar.cy - PAD, bar.x1, bar.cy + PAD)
    via_stack(cell, 1, 3, box)
    rect(cell, M3, box.x0, box.y0, width, box.y1)
    pins["nbias"] = (3, Box(width - 0.6, box.y0, width, box.y1))

    for name, (level, box) in pins.items():
        label(cell, level, box, name)
    return cell, pins
