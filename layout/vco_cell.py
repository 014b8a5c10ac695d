from devices import (LANDING, M1, M2, M3, NWELL, PAD, R, VIA1, Box, cuts, extend, gate_strap, label, mos, rect,
                     snap, strap, tap, via, via_stack)

CONT = R["cont"]
RAIL = 2.0
PIN = 0.6
BUS = 1.0
GAP = 0.25        # a bus to the activ beside it
OVERLAP = 0.1     # a strip into the bus it joins

# tail rows, four of 16 fingers, rows 1/2 and 3/4 share a gate bar
TAIL_W, TAIL_L, TAIL_X, TAIL_Y = 12.0, 2.0, 0.95, 2.25
TAIL_PITCH = TAIL_W + 2 * R["bar_gap"] + R["bar"]

# the source side of each pair finger is widened to move the drain strips away from the
# common source strips, whose coupling is most of the output wiring capacitance.
SOURCE_GAP = 0.3

# pairs AABB from the bottom (kind, width, length, fingers, source gap, drain strap offset of device
# A, gates tied). Device B's strap is mirrored, and the order alternates to balance the outputs.
PAIRS = {
    "aux": ("n", 4, 0.13, 8, SOURCE_GAP, -1.0, False),
    "main": ("n", 10, 0.13, 16, SOURCE_GAP, 2.5, False),
    "load": ("p", 8, 0.52, 16, 0.25, -2.0, True),
    "cross": ("p", 4, 0.26, 4, SOURCE_GAP, 1.0, False),
}
GATE_STRAPS = (0.45, 1.25)   # above a pair's top

# metal3 pins, metal2 tail nodes and bias stacks, one in each half at this distance from the centre
COLUMNS = {"out": 1.4, "aux": 4.2, "in": 7.0, "aux_tail": 2.5, "main_tail": 7.0, "tail": 12.0, "vbp": 13.0,
           "vbn": 14.5}


def draw_vco_cell(lib):
    cell = lib.new_cell("vco_cell")
    W = snap(2 * TAIL_X + 2 * R["cont_in_activ"] + CONT + 16 * (CONT + 2 * R["gate_to_cont"] + TAIL_L))
    c = W / 2
    pins = {}

    def mirrored(x0, x1):
        return [(x0, x1), (W - x1, W - x0)]

    def column(name, half):
        return mirrored(c - COLUMNS[name] - half, c - COLUMNS[name] + half)

    def pair(name, y):
        kind, w, l, fingers, gap, offset, tied = PAIRS[name]
        m = mos(cell, kind, w, l, "D|" + "AABB" * (fingers // 2) + "|D", c, y, strip=CONT, source_gap=gap,
                centred=True)
        m.out = {"A": strap(cell, m.drains_of("A"), m.activ.cy + offset),
                 "B": strap(cell, m.drains_of("B"), m.activ.cy - offset)}
        if tied:
            m.gates = [gate_strap(cell, m.pads, m.top + GATE_STRAPS[0])]
        else:
            m.gates = [gate_strap(cell, m.pads_of(letter), m.top + y) for letter, y in zip("AB", GATE_STRAPS)]
        return m

    # tail rows with a substrate bus over each pair of them
    rows, buses, floor, y = [], [], RAIL - OVERLAP, TAIL_Y
    for _ in range(2):
        low = mos(cell, "n", TAIL_W, TAIL_L, 16, TAIL_X, y, "top")
        high = mos(cell, "n", TAIL_W, TAIL_L, 16, TAIL_X, y + TAIL_PITCH, "bottom")
        bus = (high.activ.y1 + GAP, high.activ.y1 + GAP + 0.8)
        extend(cell, low.sources, floor)
        extend(cell, high.sources, bus[0] + OVERLAP)
        rows += [low, high]
        buses.append(bus)
        floor, y = bus[1] - OVERLAP, bus[1] + GAP
    tail_straps = [strap(cell, row.drains, row.activ.y0 + TAIL_W * f) for row in rows for f in (1 / 3, 2 / 3)]
    top_bus = buses[-1]

    # aux pair, xm10 halves at the cell sides, main pair above
    y_aux = top_bus[1] + 1.0
    aux = pair("aux", y_aux)
    aux_bus = (top_bus[1] + GAP, y_aux - GAP)
    fine = []
    fine_width = 2 * R["cont_in_activ"] + CONT + 6 * (CONT + 2 * R["gate_to_cont"] + 0.26)
    for x0, x1 in mirrored(1.15, 1.15 + fine_width):
        m = mos(cell, "n", 4, 0.26, 6, x0, y_aux, "top")
        extend(cell, m.sources, top_bus[1] - OVERLAP)
        fine.append((m, strap(cell, m.drains, m.activ.cy)))
    y_main = aux.gates[1].y1 + 1.0 + 0.6 + GAP
    main = pair("main", y_main)
    main_bus = (y_main - 0.6 - GAP, y_main - GAP)
    for m, bus in ((aux, aux_bus), (main, main_bus)):
        extend(cell, m.sources, bus[0])
        extend(cell, m.dummy_strips, top_bus[1] - OVERLAP)
        rect(cell, M1, m.sources[0].x0, bus[0], m.sources[-1].x1, bus[1])

    # tail node columns
    low = tail_straps[0].y0
    for name, bus in (("aux_tail", aux_bus), ("main_tail", main_bus)):
        for x0, x1 in column(name, 0.3):
            rect(cell, M2, x0, low, x1, bus[1])
            cuts(cell, VIA1, Box(x0, bus[0], x1, bus[1]), R["via_margin"])
    for m, drain_strap in fine:
        rect(cell, M2, m.activ.cx - 0.3, low, m.activ.cx + 0.3, drain_strap.y1)
    for x0, x1 in column("tail", 0.3):
        rect(cell, M2, x0, low, x1, tail_straps[-1].y1)

    # substrate taps and rails
    ring_top = (main.gates[1].y1 + 1.0, main.gates[1].y1 + 1.7)
    via(cell, 1, Box(0, 0, W, RAIL))
    for bus in buses + [ring_top]:
        rect(cell, M1, 0.15, bus[0], W - 0.15, bus[1])
    ladder(cell, "p", W, 0.15, [(y0 + 0.2, y1 - 0.2) for y0, y1 in [(0.0, RAIL)] + buses + [ring_top]])

    # pmos region
    y_well = ring_top[1] - 0.2 + 0.35
    ntap = (y_well + 0.3, y_well + 0.8)
    load = pair("load", ntap[1] + 0.6)
    vdd_bus = (load.gates[0].cy + LANDING + GAP, load.gates[0].cy + LANDING + 1.25)
    cross = pair("cross", vdd_bus[1] + GAP)
    extend(cell, load.sources + load.dummy_strips, ntap[1] - OVERLAP)
    extend(cell, cross.sources + cross.dummy_strips, vdd_bus[1] - OVERLAP)

    # the upper gate strap is kept 1 um from the rail, because its coupling to vdd
    # otherwise unbalances the outputs by about 2%.
    H = snap(cross.gates[1].cy + 0.3 + 1.0 + RAIL)
    rect(cell, NWELL, 0.05, y_well, W - 0.05, H - 0.05)
    via(cell, 1, Box(0, H - RAIL, W, H))
    rect(cell, M1, 0.3, vdd_bus[0], W - 0.3, vdd_bus[1])
    ladder(cell, "n", W, 0.3, [ntap, (vdd_bus[0] + GAP, vdd_bus[1] - GAP), (H - RAIL + GAP, H - 0.3)])

    # bias buses on metal4
    vbn_y, vbf_y, vbp_y = rows[0].gate.cy, fine[0][0].gate.cy, load.gates[0].cy
    for x0, x1 in column("vbn", 0.5):
        via_stack(cell, 1, 4, Box(x0, vbn_y - PAD, x1, vbn_y + PAD))
        via_stack(cell, 1, 3, Box(x0, rows[2].gate.cy - PAD, x1, rows[2].gate.cy + PAD))
        rect(cell, M3, x0 + 0.2, vbn_y, x1 - 0.2, rows[2].gate.cy)
    for m, _ in fine:
        via_stack(cell, 1, 4, Box(m.activ.cx - 0.5, vbf_y - PAD, m.activ.cx + 0.5, vbf_y + PAD))
    for x0, x1 in column("vbp", 0.5):
        via_stack(cell, 2, 4, Box(x0, vbp_y - PAD, x1, vbp_y + PAD))
    for name, y in (("vbn", vbn_y), ("vbf", vbf_y), ("vbp", vbp_y)):
        pins[name] = (4, Box(0, y - BUS / 2, W, y + BUS / 2))

    # signal pins on metal3 from the top edge down to their straps
    # both strips of a pair start at the same height, so each crosses the other's strap once.
    out_bottom = min(aux.out["A"].cy, aux.out["B"].cy) - 0.55
    pairs = (aux, main, load, cross)
    for name, x, bottom, drains, gates in [
        ("outp", c - COLUMNS["out"], out_bottom, [m.out["A"] for m in pairs], [cross.gates[1]]),
        ("outn", c + COLUMNS["out"], out_bottom, [m.out["B"] for m in pairs], [cross.gates[0]]),
        ("auxp", c - COLUMNS["aux"], aux.gates[0].cy - 0.3, [], [aux.gates[0]]),
        ("auxn", c + COLUMNS["aux"], aux.gates[0].cy - 0.3, [], [aux.gates[1]]),
        ("inp", c - COLUMNS["in"], main.gates[0].cy - 0.3, [], [main.gates[0]]),
        ("inn", c + COLUMNS["in"], main.gates[0].cy - 0.3, [], [main.gates[1]]),
    ]:
        rect(cell, M3, x - PIN / 2, bottom, x + PIN / 2, H)
        for straps, reach in ((drains, 0.55), (gates, 0.3)):
            for s in straps:
                rect(cell, M2, min(s.x0, x - PIN / 2), s.y0, max(s.x1, x + PIN / 2), s.y1)
                via(cell, 2, Box(x - PIN / 2, s.cy - reach, x + PIN / 2, s.cy + reach))
        pins[name] = (3, Box(x - PIN / 2, H - RAIL, x + PIN / 2, H))

    pins["vss"] = (2, Box(0, 0, W, RAIL))
    pins["vdd"] = (2, Box(0, H - RAIL, W, H))
    for name, (level, box) in pins.items():
        label(cell, level, box, name)
    return cell, pins


def ladder(cell, kind, width, x, taps):
    """taps across the cell at the heights in taps, joined by side taps at both edges"""
    for y0, y1 in taps:
        tap(cell, kind, Box(x, y0, width - x, y1))
    for (_, low), (high, _) in zip(taps, taps[1:]):
        for x0, x1 in ((x, x + 0.5), (width - x - 0.5, width - x)):
            tap(cell, kind, Box(x0, low, x1, high), "bt")
