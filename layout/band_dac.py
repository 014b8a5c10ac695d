from devices import M1, M2, M3, VIA1, VIA2, Box, cut, label, mos, rect, ring, snap, via, via_cuts

# unit array, top core row first; digits are bits, B base (isum), D fill dummy
DAC_CORE = [
    "D5B545B5",
    "54535D54",
    "43201234",
    "45B53545",
    "5B545B5D",
]

# track order per core column, at DAC_SLOTS from the unit's left activ edge
DAC_TRACKS = ["54", "B435", "5B2", "5043", "5413", "5B2", "B453", "54"]
DAC_SLOTS = [1.53, 1.07, 0.61, 0.15]

# bit: (width, fingers, core column, side of the track)
DAC_SWITCHES = {
    "5": (8.0, 4, 0, "right"),
    "4": (4.0, 2, 6, "left"),
    "3": (2.0, 1, 1, "left"),
    "2": (1.0, 1, 5, "left"),
    "1": (0.5, 1, 4, "left"),
    "0": (0.5, 1, 3, "right"),
}

DAC_BUSES = ["5", "4", "3", "2", "B"]

UNIT_PITCH_X = 1.9
UNIT_PITCH_Y = 2.15
RING_WIDTH = 0.6
EDGE = 0.03
BUS_PITCH = 0.52


def draw_band_dac(lib):
    cell = lib.new_cell("band_dac")
    columns = len(DAC_CORE[0]) + 2
    rows = len(DAC_CORE) + 2
    # the ring's pSD reaches EDGE past its activ, so the ring starts there
    x_first, y_first = EDGE + RING_WIDTH + 0.5, EDGE + RING_WIDTH + 0.7
    width = snap(x_first + (columns - 1) * UNIT_PITCH_X + 1.68 + 0.5 + RING_WIDTH + EDGE)
    row_y = [y_first + r * UNIT_PITCH_Y for r in range(rows)]
    column_x = [x_first + c * UNIT_PITCH_X for c in range(columns)]

    # unit array with a ring of dummies
    grid = ["D" * columns] + ["D" + line + "D" for line in reversed(DAC_CORE)] + ["D" * columns]
    jogs = {}
    for r, line in enumerate(grid):
        y = row_y[r]
        rect(cell, M1, EDGE + RING_WIDTH / 2, y - 0.46, width - EDGE - RING_WIDTH / 2, y - 0.2)
        for c, net in enumerate(line):
            x = column_x[c]
            unit_width = 0.5 if net == "0" else 1.0
            m = mos(cell, "n", unit_width, 1.0, 1, x, y + 1.0 - unit_width)
            source, drain = m.strips
            gate = m.gate
            rect(cell, M1, source.x0, y - 0.46, source.x1, source.y1)
            if net == "D":
                rect(cell, M1, drain.x0, y - 0.46, drain.x1, drain.y1)
                rect(cell, M1, source.x0, y + 0.9, drain.x1, gate.y1)
                continue
            cut(cell, VIA1, gate.cx, gate.cy)

            # drain jog to the bit's track, kept low and away from the vbn_ref line
            jog_y = y + (0.75 if net == "0" else 0.5)
            track = x + DAC_SLOTS[DAC_TRACKS[c - 1].index(net)]
            right = max(track, drain.cx) + 0.145
            left = min(track - 0.145, right - 0.5)
            rect(cell, M2, left, jog_y - 0.15, right, jog_y + 0.15)
            cut(cell, VIA1, drain.cx, jog_y)
            cut(cell, VIA2, track, jog_y)
            key = (c - 1, net)
            jogs[key] = min(jogs.get(key, jog_y), jog_y)

    # vbn_ref grid, spines over the side dummies
    gate_y0, gate_y1 = gate.y0 - row_y[-1], gate.y1 - row_y[-1]
    spines = [Box(column_x[c] + 0.64, row_y[1] + gate_y0, column_x[c] + 1.04, row_y[-2] + gate_y1)
              for c in (0, columns - 1)]
    for spine in spines:
        rect(cell, M2, spine.x0, spine.y0, spine.x1, spine.y1)
    for y in row_y[1:-1]:
        rect(cell, M2, spines[0].x0, y + gate_y0, spines[1].x1, y + gate_y1)

    # vss shield on the top dummy rail, between the last vbn_ref line and the buses
    shield = Box(column_x[0], row_y[-1] - 0.42, column_x[-1] + 1.68, row_y[-1] - 0.2)
    rect(cell, M2, shield.x0, shield.y0, shield.x1, shield.y1)
    via_cuts(cell, VIA1, shield, 0.01)

    # drain buses over the top dummy row
    bus_y = {net: shield.y1 + 0.36 + BUS_PITCH * i for i, net in enumerate(DAC_BUSES)}
    bus_top = bus_y["B"] + 0.15
    top = snap(bus_top + 2.05)
    line_y = [top + 0.6 + 0.5 * bit for bit in range(6)]
    bar_y0, bar_y1 = line_y[-1] + 0.38, line_y[-1] + 0.78

    # switches, each with its dN strip over an extended track
    track_top = {}
    risers = []
    pins = {}
    for bit, (switch_width, fingers, core_column, side) in DAC_SWITCHES.items():
        near_x = column_x[core_column + 1] + DAC_SLOTS[DAC_TRACKS[core_column].index(bit)]
        span = 0.3 + 0.51 * fingers
        x0 = near_x - 0.15 if side == "left" else near_x + 0.15 - span
        finger = switch_width / fingers
        m = mos(cell, "n", finger, 0.13, fingers, x0, top - finger)
        far_edge = m.activ.x1 if side == "left" else m.activ.x0
        near = m.strips[0] if side == "left" else m.strips[-1]
        far = m.strips[-1] if side == "left" else m.strips[0]
        d_strips, isum_strips = ([near], [far]) if fingers == 1 else (m.sources, m.drains)
        inset = min(0.35, finger / 2)
        y_d, y_isum = top - finger + inset, top - inset

        # single strips get a tall pad to meet the metal2 area rule
        pad = (0.105, 0.15) if fingers > 1 else (0.145, 0.35)
        rect(cell, M2, min(s.cx for s in d_strips) - pad[0], y_d - 0.15,
             max(s.cx for s in d_strips) + pad[0], y_d + pad[1])
        for s in d_strips:
            cut(cell, VIA1, s.cx, y_d)
        cut(cell, VIA2, near_x, y_d)
        track_top[(core_column, bit)] = y_d

        # isum strap and riser
        riser_x = far_edge + (0.45 if side == "left" else -0.45)
        riser = Box(riser_x - 0.15, bus_y["B"] - 0.15, riser_x + 0.15, bar_y1)
        risers.append(riser)
        rect(cell, M2, riser.x0, riser.y0, riser.x1, riser.y1)
        xs = [s.cx - 0.105 for s in isum_strips] + [s.cx + 0.105 for s in isum_strips]
        rect(cell, M2, min(xs + [riser.x0]), y_isum - 0.15, max(xs + [riser.x1]), y_isum + 0.15)
        for s in isum_strips:
            cut(cell, VIA1, s.cx, y_isum)
        cut(cell, VIA2, riser_x, (bar_y0 + bar_y1) / 2)

        # gate up to its metal3 line, out to the left edge
        g = m.gate
        y = line_y[int(bit)]
        rect(cell, M1, min(g.x0, near_x - 0.13), g.y0, max(g.x1, near_x + 0.13), g.y1)
        rect(cell, M1, near_x - 0.13, g.y0, near_x + 0.13, y + 0.145)
        rect(cell, M2, near_x - 0.25, y - 0.145, near_x + 0.25, y + 0.145)
        cut(cell, VIA1, near_x, y)
        cut(cell, VIA2, near_x, y)
        rect(cell, M3, 0, y - 0.13, near_x + 0.145, y + 0.13)
        pin = Box(0, y - 0.13, 0.5, y + 0.13)
        label(cell, 3, pin, "b" + bit)
        pins["b" + bit] = (3, pin)

    # metal3 tracks up to their bus or switch
    for (core_column, net), low in jogs.items():
        x = column_x[core_column + 1] + DAC_SLOTS[DAC_TRACKS[core_column].index(net)]
        high = track_top.get((core_column, net), bus_y.get(net))
        rect(cell, M3, x - 0.11, low - 0.145, x + 0.11, high + 0.145)
        if net in bus_y:
            cut(cell, VIA2, x, bus_y[net])
    for net, y in bus_y.items():
        xs = [column_x[c + 1] + DAC_SLOTS[DAC_TRACKS[c].index(n)] for c, n in jogs if n == net]
        x0, x1 = min(xs) - 0.145, max(xs) + 0.145
        if net == "B":
            x0, x1 = min([x0] + [r.x0 for r in risers]), max([x1] + [r.x1 for r in risers])
        rect(cell, M2, x0, y - 0.15, x1, y + 0.15)

    # isum bar and pin
    rect(cell, M3, min(r.x0 for r in risers), bar_y0, max(r.x1 for r in risers), bar_y1)
    height = snap(bar_y1 + 0.3 + RING_WIDTH + EDGE)
    pin = Box(snap(width / 2 - 0.5), bar_y0, snap(width / 2 + 0.5), height)
    label(cell, 3, pin, "isum")
    pins["isum"] = (3, pin)

    # vbn_ref pin on the right edge
    y = row_y[len(grid) // 2] + (gate_y0 + gate_y1) / 2
    cut(cell, VIA2, spines[1].cx, y)
    rect(cell, M3, spines[1].cx - 0.15, y - 0.15, width, y + 0.15)
    pin = Box(width - 0.5, y - 0.15, width, y + 0.15)
    label(cell, 3, pin, "vbn_ref")
    pins["vbn_ref"] = (3, pin)

    # guard ring, vss tap along the bottom
    inner = Box(EDGE + RING_WIDTH, EDGE + RING_WIDTH, width - EDGE - RING_WIDTH, height - EDGE - RING_WIDTH)
    ring(cell, "p", inner, RING_WIDTH)
    pin = Box(inner.x0, 0, inner.x1, inner.y0)
    via(cell, 1, pin)
    label(cell, 2, pin, "vss")
    pins["vss"] = (2, pin)

    # vdd reaches no device here, but LVS wants the port drawn
    pin = Box(inner.x1 - 0.8, inner.y1 - 0.8, inner.x1 - 0.3, inner.y1 - 0.3)
    label(cell, 1, pin, "vdd")
    pins["vdd"] = (1, pin)
    return cell, pins
