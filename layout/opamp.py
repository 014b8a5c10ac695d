from devices import (M1, M2, M3, NWELL, R, Box, column_stack, label, mos, rect, ring, snap, via,
                     via_stack)

BAR, BAR_GAP = R["bar"], R["bar_gap"]
RING_WIDTH = 0.5
EDGE = 0.03
PAIR_PITCH = 1.38
LOAD_PITCH = 0.98


def draw_opamp(lib):
    cell = lib.new_cell("opamp")
    pins = {}
    floor = EDGE + RING_WIDTH
    width = snap(2 * (5 * PAIR_PITCH + 0.15 + 0.4 + floor))
    cx = width / 2

    # tail, drain columns aligned under the pair's sources
    tail_y = floor + 0.22 + BAR + BAR_GAP
    tail = mos(cell, "n", 2.0, 1.0, 8, cx - 4 * PAIR_PITCH - 0.15, tail_y, "bottom")
    nbias_bar = tail.gate

    # input pair, dummy AA BBBB AA dummy, the outer bar passing over the inner one
    pair_y = snap(tail.activ.y1 + 0.7)
    pair = mos(cell, "n", 8.0, 1.0, "DAABBBBAAD", cx - 4 * PAIR_PITCH - 0.15, pair_y,
               {"A": ("top", 1), "B": "top", "D": ("top", 1)})
    inn_bar, inp_bar = pair.pads_of("B")[0], pair.pads_of("A")[0]
    columns = pair.columns

    # substrate ring, its bottom side is the vss rail
    nmos_top = snap(pair.top + R["bar_space"])
    inner = Box(floor, floor, width - floor, nmos_top)
    outer = ring(cell, "p", inner, RING_WIDTH)
    via(cell, 1, Box(0, 0, width, floor))
    pins["vss"] = (2, Box(0, 0, width, floor))

    # common node: tail drains straight up into the pair sources, tied along the gap
    gap = rect(cell, M1, columns[0].x0, tail.activ.y1 + 0.18, columns[-1].x1, pair.activ.y0 - 0.18)
    for t, p in zip(tail.strips[0::2], pair.sources):
        rect(cell, M1, t.x0, t.y1, t.x1, p.y0)
    for end in (columns[0], columns[-1]):
        rect(cell, M1, end.x0, gap.y0, end.x1, end.y0)

    # tail sources down to the rail
    for s in tail.strips[1::2]:
        box = column_stack(cell, s, 2)
        rect(cell, M2, box.x0, floor / 2, box.x1, box.y1)

    # pmos well and ring
    well_y = snap(outer.y1 + 0.31)
    well_inner_half = 4.55
    well_half = well_inner_half + RING_WIDTH + 0.24
    mirror_bar_y = snap(well_y + 0.24 + RING_WIDTH + 0.32)
    load_y = mirror_bar_y + BAR + BAR_GAP
    load = mos(cell, "p", 6.0, 0.6, "DAAAAD", cx - 2 * LOAD_PITCH - 0.15, load_y, {"A": "bottom", "D": "top"})
    height = snap(load.top + 0.32 + RING_WIDTH + 0.24)
    rect(cell, NWELL, cx - well_half, well_y, cx + well_half, height)
    well_inner = Box(cx - well_inner_half, well_y + 0.24 + RING_WIDTH,
                     cx + well_inner_half, height - 0.24 - RING_WIDTH)
    ring(cell, "n", well_inner, RING_WIDTH)
    via(cell, 1, Box(0, well_inner.y1, width, height))
    pins["vdd"] = (2, Box(0, well_inner.y1, width, height))

    # mirror load, dummy A BB A dummy, diode bar below
    mirror_bar = load.gate
    mirror_x = [columns[2].cx, columns[8].cx]
    rect(cell, M1, mirror_x[0] - 0.155, mirror_bar.y0, mirror_x[1] + 0.155, mirror_bar.y1)
    for k in (0, 1, 5, 6):
        s = load.columns[k]
        rect(cell, M1, s.x0, mirror_bar.y0, s.x1, s.y0)
    for k in (2, 4):
        s = load.columns[k]
        rect(cell, M1, s.x0, s.y1, s.x1, well_inner.y1)

    # pair drains, mirror columns at the sides and out columns at the centre
    drain_top = pair.activ.y1 - 0.1
    for x, k in zip(mirror_x, (2, 8)):
        column_stack(cell, columns[k])
        stack = Box(x - 0.155, mirror_bar.cy - 0.155, x + 0.155, mirror_bar.cy + 0.155)
        via_stack(cell, 1, 3, stack)
        rect(cell, M2, stack.x0, stack.y0 - 0.1, stack.x1, stack.y1 + 0.1)
        rect(cell, M3, stack.x0, drain_top, stack.x1, stack.y1)
    out_x = [columns[4].cx, columns[6].cx]
    for k in (4, 6):
        column_stack(cell, columns[k])
    rect(cell, M3, out_x[0] - 0.155, drain_top - 0.5, out_x[1] + 0.155, drain_top)
    column_stack(cell, load.columns[3])
    rect(cell, M3, cx - 0.2, drain_top - 0.5, cx + 0.2, height)
    pins["out"] = (3, Box(cx - 0.2, height - 0.5, cx + 0.2, height))

    # inputs out to the left edge on metal2
    for name, bar in (("inn", inn_bar), ("inp", inp_bar)):
        box = Box(bar.x0, bar.cy - 0.155, bar.x0 + 0.36, bar.cy + 0.155)
        via(cell, 1, box)
        rect(cell, M2, 0, box.y0, box.x1, box.y1)
        pin = Box(0, box.y0, 0.6, box.y1)
        via(cell, 2, pin)
        pins[name] = (3, pin)

    # bias out to the right edge on metal3
    box = Box(nbias_bar.x1 - 0.5, nbias_bar.cy - 0.155, nbias_bar.x1, nbias_bar.cy + 0.155)
    via_stack(cell, 1, 3, box)
    rect(cell, M3, box.x0, box.y0, width, box.y1)
    pins["nbias"] = (3, Box(width - 0.6, box.y0, width, box.y1))

    for name, (metal, box) in pins.items():
        label(cell, metal, box, name)
    return cell, pins
