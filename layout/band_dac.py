from devices import END, M1, M2, M3, NARROW, R, VIA1, VIA2, Box, cut, cuts, label, mos, rect, ring, snap, via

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

UNIT_L = 1.0
UNIT_ACTIV = 2 * (R["cont_in_activ"] + R["cont"] + R["gate_to_cont"]) + UNIT_L
PITCH_X, PITCH_Y = 1.9, 2.15
RING_WIDTH = 0.6
EDGE = R["tap_psd"]            # the ring's pSD past its activ
RAIL = (-0.46, -0.2)           # vss rail under each row
BUS_PITCH = 0.52
LINE_PITCH = 0.5               # bit lines on metal3


def draw_band_dac(lib):
    cell = lib.new_cell("band_dac")
    pins = {}
    grid = ["D" * (len(DAC_CORE[0]) + 2)] + ["D" + line + "D" for line in reversed(DAC_CORE)]
    grid.append(grid[0])
    column_x = [EDGE + RING_WIDTH + 0.5 + c * PITCH_X for c in range(len(grid[0]))]
    row_y = [EDGE + RING_WIDTH + 0.7 + r * PITCH_Y for r in range(len(grid))]
    width = snap(column_x[-1] + UNIT_ACTIV + 0.5 + RING_WIDTH + EDGE)

    def track_x(core_column, net):
        return column_x[core_column + 1] + DAC_SLOTS[DAC_TRACKS[core_column].index(net)]

    # unit array with a ring of dummies
    jogs = {}
    for r, line in enumerate(grid):
        y = row_y[r]
        rect(cell, M1, EDGE + RING_WIDTH / 2, y + RAIL[0], width - EDGE - RING_WIDTH / 2, y + RAIL[1])
        for c, net in enumerate(line):
            unit_width = 0.5 if net == "0" else 1.0
            m = mos(cell, "n", unit_width, UNIT_L, 1, column_x[c], y + 1.0 - unit_width)
            (source, drain), gate = m.strips, m.gate
            rect(cell, M1, source.x0, y + RAIL[0], source.x1, source.y1)
            if net == "D":
                # the tie strap runs up into the next row's rail, also vss: a 0.2 um slot left
                # between them would break the 0.22 um space beside a wide line (M1.e)
                tie_top = row_y[r + 1] + RAIL[0] if r + 1 < len(grid) else gate.y1
                rect(cell, M1, drain.x0, y + RAIL[0], drain.x1, drain.y1)
                rect(cell, M1, source.x0, y + 0.9, drain.x1, tie_top)
                continue
            cut(cell, VIA1, gate.cx, gate.cy)

            # drain jog to the bit's track, kept low and away from the vbn_ref line
            jog_y = y + (0.75 if net == "0" else 0.5)
            track = track_x(c - 1, net)
            right = max(track, drain.cx) + END
            rect(cell, M2, min(track - END, right - 0.5), jog_y - 0.15, right, jog_y + 0.15)
            cut(cell, VIA1, drain.cx, jog_y)
            cut(cell, VIA2, track, jog_y)
            jogs[(c - 1, net)] = min(jogs.get((c - 1, net), jog_y), jog_y)

    # vbn_ref grid, spines over the side dummies
    gate_y0, gate_y1 = gate.y0 - row_y[-1], gate.y1 - row_y[-1]
    spines = [rect(cell, M2, column_x[c] + 0.64, row_y[1] + gate_y0, column_x[c] + 1.04, row_y[-2] + gate_y1)
              for c in (0, -1)]
    for y in row_y[1:-1]:
        rect(cell, M2, spines[0].x0, y + gate_y0, spines[1].x1, y + gate_y1)

    # vss shield on the top dummy rail, between the last vbn_ref line and the buses
    shield = rect(cell, M2, column_x[0], row_y[-1] - 0.42, column_x[-1] + UNIT_ACTIV, row_y[-1] + RAIL[1])
    cuts(cell, VIA1, shield, R["via_enclosure"])

    # buses over the top row, bit lines and isum bar above the switches
    bus_y = {net: shield.y1 + 0.36 + BUS_PITCH * i for i, net in enumerate(DAC_BUSES)}
    top = snap(bus_y["B"] + 0.15 + 2.05)
    line_y = [top + 0.6 + LINE_PITCH * bit for bit in range(6)]
    bar_y0, bar_y1 = line_y[-1] + 0.38, line_y[-1] + 0.78

    # switches, each with its dN strip over an extended track
    track_top, risers = {}, []
    for bit, (switch_width, fingers, core_column, side) in DAC_SWITCHES.items():
        left = side == "left"
        near_x = track_x(core_column, bit)
        span = 0.3 + 0.51 * fingers
        finger = switch_width / fingers
        m = mos(cell, "n", finger, 0.13, fingers, near_x - 0.15 if left else near_x + 0.15 - span, top - finger)
        near, far = (m.strips[0], m.strips[-1]) if left else (m.strips[-1], m.strips[0])
        d_strips, isum_strips = ([near], [far]) if fingers == 1 else (m.sources, m.drains)
        inset = min(0.35, finger / 2)
        y_d, y_isum = top - finger + inset, top - inset

        # single strips get a tall pad to meet the metal2 area rule
        pad = (NARROW, 0.15) if fingers > 1 else (END, 0.35)
        rect(cell, M2, min(s.cx for s in d_strips) - pad[0], y_d - 0.15, max(s.cx for s in d_strips) + pad[0],
             y_d + pad[1])
        for s in d_strips:
            cut(cell, VIA1, s.cx, y_d)
        cut(cell, VIA2, near_x, y_d)
        track_top[(core_column, bit)] = y_d

        # isum strap and riser
        riser_x = (m.activ.x1 + 0.45) if left else (m.activ.x0 - 0.45)
        risers.append(rect(cell, M2, riser_x - 0.15, bus_y["B"] - 0.15, riser_x + 0.15, bar_y1))
        xs = [s.cx + sign * NARROW for s in isum_strips for sign in (-1, 1)]
        rect(cell, M2, min(xs + [risers[-1].x0]), y_isum - 0.15, max(xs + [risers[-1].x1]), y_isum + 0.15)
        for s in isum_strips:
            cut(cell, VIA1, s.cx, y_isum)
        cut(cell, VIA2, riser_x, (bar_y0 + bar_y1) / 2)

        # gate up to its metal3 line, out to the left edge
        g, y = m.gate, line_y[int(bit)]
        half = R["strip"] / 2
        rect(cell, M1, min(g.x0, near_x - half), g.y0, max(g.x1, near_x + half), g.y1)
        rect(cell, M1, near_x - half, g.y0, near_x + half, y + END)
        rect(cell, M2, near_x - 0.25, y - END, near_x + 0.25, y + END)
        cut(cell, VIA1, near_x, y)
        cut(cell, VIA2, near_x, y)
        rect(cell, M3, 0, y - 0.13, near_x + END, y + 0.13)
        pins["b" + bit] = (3, Box(0, y - 0.13, 0.5, y + 0.13))

    # metal3 tracks up to their bus or switch, buses across them
    for (core_column, net), low in jogs.items():
        x = track_x(core_column, net)
        rect(cell, M3, x - 0.11, low - END, x + 0.11, track_top.get((core_column, net), bus_y.get(net)) + END)
        if net in bus_y:
            cut(cell, VIA2, x, bus_y[net])
    for net, y in bus_y.items():
        xs = [track_x(c, n) for c, n in jogs if n == net]
        x0, x1 = min(xs) - END, max(xs) + END
        if net == "B":
            x0, x1 = min([x0] + [r.x0 for r in risers]), max([x1] + [r.x1 for r in risers])
        rect(cell, M2, x0, y - 0.15, x1, y + 0.15)

    # isum bar and pin
    rect(cell, M3, min(r.x0 for r in risers), bar_y0, max(r.x1 for r in risers), bar_y1)
    height = snap(bar_y1 + 0.3 + RING_WIDTH + EDGE)
    pins["isum"] = (3, Box(snap(width / 2 - 0.5), bar_y0, snap(width / 2 + 0.5), height))

    # vbn_ref pin on the right edge
    y = row_y[len(grid) // 2] + (gate_y0 + gate_y1) / 2
    cut(cell, VIA2, spines[1].cx, y)
    rect(cell, M3, spines[1].cx - 0.15, y - 0.15, width, y + 0.15)
    pins["vbn_ref"] = (3, Box(width - 0.5, y - 0.15, width, y + 0.15))

    # guard ring, vss tap along the bottom
    inner = Box(EDGE + RING_WIDTH, EDGE + RING_WIDTH, width - EDGE - RING_WIDTH, height - EDGE - RING_WIDTH)
    ring(cell, "p", inner, RING_WIDTH)
    pins["vss"] = (2, Box(inner.x0, 0, inner.x1, inner.y0))
    via(cell, 1, pins["vss"][1])

    # vdd reaches no device here, but LVS wants the port drawn
    pins["vdd"] = (1, Box(inner.x1 - 0.8, inner.y1 - 0.8, inner.x1 - 0.3, inner.y1 - 0.3))
    for name, (level, box) in pins.items():
        label(cell, level, box, name)
    return cell, pins
