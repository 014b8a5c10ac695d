from devices import (M1, M2, M3, NWELL, R, VIA1, Box, extend, gate_strap, label, mos, rect, snap, strap,
                     tap, via, via_cuts, via_stack)

CONT, CONT_IN_ACTIV, GATE_TO_CONT = R["cont"], R["cont_in_activ"], R["gate_to_cont"]
BAR, BAR_GAP = R["bar"], R["bar_gap"]
PIN = 0.6
BUS = 1.0

# the source side of each pair finger is widened to move the drain strips away from the
# common source strips, whose coupling is most of the output wiring capacitance.
SOURCE_GAP = 0.3


def pair(cell, kind, w, l, pairs, cx, y, source_gap):
    """devices A and B interdigitated AABB, two fingers round each drain, a dummy apart at each end"""
    return mos(cell, kind, w, l, "D|" + "AABB" * (pairs // 2) + "|D", cx, y, strip=CONT,
               source_gap=source_gap, centred=True)


def draw_vco_cell(lib):
    cell = lib.new_cell("vco_cell")

    # tail rows set the width
    tail_pitch = CONT + 2 * GATE_TO_CONT + 2.0
    tail_activ = 2 * CONT_IN_ACTIV + CONT + 16 * tail_pitch
    x_tail = 0.95
    W = snap(2 * x_tail + tail_activ)
    c = W / 2

    def mirrored(x0, x1):
        return [(x0, x1), (W - x1, W - x0)]

    # xm9 in four rows of 16 fingers, rows 1/2 and 3/4 share a gate bar
    bar_pitch = 12 + 2 * BAR_GAP + BAR
    y1 = 2.25
    y2 = y1 + bar_pitch
    mid_bus = (y2 + 12 + 0.25, y2 + 12 + 1.05)
    y3 = mid_bus[1] + 0.25
    y4 = y3 + bar_pitch
    top_bus = (y4 + 12 + 0.25, y4 + 12 + 1.05)
    rows = [
        mos(cell, "n", 12, 2.0, 16, x_tail, y1, "top"),
        mos(cell, "n", 12, 2.0, 16, x_tail, y2, "bottom"),
        mos(cell, "n", 12, 2.0, 16, x_tail, y3, "top"),
        mos(cell, "n", 12, 2.0, 16, x_tail, y4, "bottom"),
    ]
    extend(cell, rows[0].sources, 1.9)
    extend(cell, rows[1].sources, mid_bus[0] + 0.1)
    extend(cell, rows[2].sources, mid_bus[1] - 0.1)
    extend(cell, rows[3].sources, top_bus[0] + 0.1)
    tail_straps = []
    for row in rows:
        for fraction in (1 / 3, 2 / 3):
            tail_straps.append(strap(cell, row.drains, row.activ.y0 + 12 * fraction))

    # aux pair, xm10 halves at the cell sides, main pair above
    # the p/n strap order alternates from row to row to balance the outputs
    y_aux = top_bus[1] + 1.0
    aux = pair(cell, "n", 4, 0.13, 8, c, y_aux, SOURCE_GAP)
    aux_bus = (top_bus[1] + 0.25, y_aux - 0.25)
    extend(cell, aux.sources, aux_bus[0])
    extend(cell, aux.dummy_strips, top_bus[1] - 0.1)
    rect(cell, M1, aux.sources[0].x0, aux_bus[0], aux.sources[-1].x1, aux_bus[1])
    aux_p = strap(cell, aux.drains_of("A"), aux.activ.cy - 1)
    aux_n = strap(cell, aux.drains_of("B"), aux.activ.cy + 1)
    aux_gate_a = gate_strap(cell, aux.pads_of("A"), aux.top + 0.45)
    aux_gate_b = gate_strap(cell, aux.pads_of("B"), aux.top + 1.25)

    fine = []
    fine_width = 2 * CONT_IN_ACTIV + CONT + 6 * (CONT + 2 * GATE_TO_CONT + 0.26)
    for x0, x1 in mirrored(1.15, 1.15 + fine_width):
        m = mos(cell, "n", 4, 0.26, 6, x0, y_aux, "top")
        extend(cell, m.sources, top_bus[1] - 0.1)
        fine.append((m, strap(cell, m.drains, m.activ.cy)))

    y_main = aux_gate_b.y1 + 1.0 + 0.6 + 0.25
    main = pair(cell, "n", 10, 0.13, 16, c, y_main, SOURCE_GAP)
    main_bus = (y_main - 0.85, y_main - 0.25)
    extend(cell, main.sources, main_bus[0])
    extend(cell, main.dummy_strips, top_bus[1] - 0.1)
    rect(cell, M1, main.sources[0].x0, main_bus[0], main.sources[-1].x1, main_bus[1])
    main_n = strap(cell, main.drains_of("B"), main.activ.cy - 2.5)
    main_p = strap(cell, main.drains_of("A"), main.activ.cy + 2.5)
    main_gate_a = gate_strap(cell, main.pads_of("A"), main.top + 0.45)
    main_gate_b = gate_strap(cell, main.pads_of("B"), main.top + 1.25)

    # tail node columns
    low = tail_straps[0].y0
    for x0, x1 in mirrored(c - 2.8, c - 2.2):
        rect(cell, M2, x0, low, x1, aux_bus[1])
        via_cuts(cell, VIA1, Box(x0, aux_bus[0], x1, aux_bus[1]), 0.06)
    for x0, x1 in mirrored(c - 7.3, c - 6.7):
        rect(cell, M2, x0, low, x1, main_bus[1])
        via_cuts(cell, VIA1, Box(x0, main_bus[0], x1, main_bus[1]), 0.06)
    for (m, drain_strap) in fine:
        rect(cell, M2, m.activ.cx - 0.3, low, m.activ.cx + 0.3, drain_strap.y1)
    for x0, x1 in mirrored(c - 12.3, c - 11.7):
        rect(cell, M2, x0, low, x1, tail_straps[-1].y1)

    # substrate ring
    ring_top = (main_gate_b.y1 + 1.0, main_gate_b.y1 + 1.7)
    via(cell, 1, Box(0, 0, W, 2))
    tap(cell, "p", Box(0.15, 0.2, W - 0.15, 1.8))
    for bus in (mid_bus, top_bus, ring_top):
        rect(cell, M1, 0.15, bus[0], W - 0.15, bus[1])
        tap(cell, "p", Box(0.15, bus[0] + 0.2, W - 0.15, bus[1] - 0.2))
    gaps = [(1.8, mid_bus[0] + 0.2), (mid_bus[1] - 0.2, top_bus[0] + 0.2), (top_bus[1] - 0.2, ring_top[0] + 0.2)]
    for x0, x1 in mirrored(0.15, 0.65):
        for g0, g1 in gaps:
            tap(cell, "p", Box(x0, g0, x1, g1), Box(x0, g0 + 0.12, x1, g1 - 0.12))

    # pmos region
    y_well = ring_top[1] - 0.2 + 0.35
    ntap_bottom = (y_well + 0.3, y_well + 0.8)
    y_load = ntap_bottom[1] + 0.6
    load = pair(cell, "p", 8, 0.52, 16, c, y_load, 0.25)
    extend(cell, load.sources + load.dummy_strips, ntap_bottom[1] - 0.1)
    load_p = strap(cell, load.drains_of("A"), load.activ.cy - 2)
    load_n = strap(cell, load.drains_of("B"), load.activ.cy + 2)
    load_gate = gate_strap(cell, load.pads, load.top + 0.45)
    vdd_bus = (load_gate.cy + 0.145 + 0.25, load_gate.cy + 0.145 + 1.25)

    y_cross = vdd_bus[1] + 0.25
    cross = pair(cell, "p", 4, 0.26, 4, c, y_cross, SOURCE_GAP)
    extend(cell, cross.sources + cross.dummy_strips, vdd_bus[1] - 0.1)
    cross_n = strap(cell, cross.drains_of("B"), cross.activ.cy - 1)
    cross_p = strap(cell, cross.drains_of("A"), cross.activ.cy + 1)
    cross_gate_a = gate_strap(cell, cross.pads_of("A"), cross.top + 0.45)
    cross_gate_b = gate_strap(cell, cross.pads_of("B"), cross.top + 1.25)

    # the upper gate strap is kept 1 um from the rail, because its coupling to vdd
    # otherwise unbalances the outputs by about 2%.
    H = snap(cross_gate_b.cy + 0.3 + 1.0 + 2)
    rect(cell, NWELL, 0.05, y_well, W - 0.05, H - 0.05)
    via(cell, 1, Box(0, H - 2, W, H))
    tap(cell, "n", Box(0.3, H - 1.75, W - 0.3, H - 0.3))
    tap(cell, "n", Box(0.3, ntap_bottom[0], W - 0.3, ntap_bottom[1]))
    rect(cell, M1, 0.3, vdd_bus[0], W - 0.3, vdd_bus[1])
    tap(cell, "n", Box(0.3, vdd_bus[0] + 0.25, W - 0.3, vdd_bus[1] - 0.25))
    gaps = [(ntap_bottom[1], vdd_bus[0] + 0.25), (vdd_bus[1] - 0.25, H - 1.75)]
    for x0, x1 in mirrored(0.3, 0.8):
        for g0, g1 in gaps:
            tap(cell, "n", Box(x0, g0, x1, g1), Box(x0, g0 + 0.12, x1, g1 - 0.12))

    # bias buses on metal4
    pins = {}
    vbn_y = rows[0].gate.cy
    bar2_y = rows[2].gate.cy
    vbf_y = fine[0][0].gate.cy
    vbp_y = load_gate.cy
    for x0, x1 in mirrored(c - 15.0, c - 14.0):
        via_stack(cell, 1, 4, Box(x0, vbn_y - 0.155, x1, vbn_y + 0.155))
        via_stack(cell, 1, 3, Box(x0, bar2_y - 0.155, x1, bar2_y + 0.155))
        rect(cell, M3, x0 + 0.2, vbn_y, x1 - 0.2, bar2_y)
    for m, _ in fine:
        via_stack(cell, 1, 4, Box(m.activ.cx - 0.5, vbf_y - 0.155, m.activ.cx + 0.5, vbf_y + 0.155))
    for x0, x1 in mirrored(c - 13.5, c - 12.5):
        via_stack(cell, 2, 4, Box(x0, vbp_y - 0.155, x1, vbp_y + 0.155))
    for name, y in (("vbn", vbn_y), ("vbf", vbf_y), ("vbp", vbp_y)):
        box = Box(0, y - BUS / 2, W, y + BUS / 2)
        label(cell, 4, box, name)
        pins[name] = (4, box)

    # signal pins
    def pin(name, x, bottom, drains=(), gates=()):
        rect(cell, M3, x - PIN / 2, bottom, x + PIN / 2, H)
        for straps, reach in ((drains, 0.55), (gates, 0.3)):
            for s in straps:
                rect(cell, M2, min(s.x0, x - PIN / 2), s.y0, max(s.x1, x + PIN / 2), s.y1)
                via(cell, 2, Box(x - PIN / 2, s.cy - reach, x + PIN / 2, s.cy + reach))
        box = Box(x - PIN / 2, H - 2, x + PIN / 2, H)
        label(cell, 3, box, name)
        pins[name] = (3, box)

    # both strips of a pair start at the same height, so each crosses the other's strap once.
    out_bottom = min(aux_p.cy, aux_n.cy) - 0.55
    pin("outp", c - 1.4, out_bottom, [aux_p, main_p, load_p, cross_p], [cross_gate_b])
    pin("outn", c + 1.4, out_bottom, [aux_n, main_n, load_n, cross_n], [cross_gate_a])
    pin("auxp", c - 4.2, aux_gate_a.cy - 0.3, gates=[aux_gate_a])
    pin("auxn", c + 4.2, aux_gate_a.cy - 0.3, gates=[aux_gate_b])
    pin("inp", c - 7.0, main_gate_a.cy - 0.3, gates=[main_gate_a])
    pin("inn", c + 7.0, main_gate_a.cy - 0.3, gates=[main_gate_b])

    # rails
    for name, box in (("vss", Box(0, 0, W, 2)), ("vdd", Box(0, H - 2, W, H))):
        label(cell, 2, box, name)
        pins[name] = (2, box)
    return cell, pins
