from devices import M1, M2, M3, M4, NWELL, PAD, R, Box, extend, hline, label, mos, pad, rect, resistor, tap, via, vline

# a substrate region across the bottom, split by a wall between the band diode and the resistors,
# the pmos well above it on the left and a second substrate region on the right
WIDTH, HEIGHT = 66.43, 52.78
RAIL, GUARD = 0.8, 0.5
EDGE = R["tap_psd"]
RING_TOP = 29.0              # lower region's top ring
WALL = 41.0                  # lower region's dividing ring
WELL_RIGHT = 36.42
WELL_GAP = 0.62              # well to either substrate region
N2_TOP = 50.7                # upper region's top ring

# row origins: x of each device's left activ edge or resistor body
X = dict(diode=1.0, filter=WALL + GUARD + 0.6, divider=50.75, comp=60.9, fine=63.26, band_mirror=2.22,
         comp_mirror=11.02, fine_mirror=29.02, copy=46.94, fine_copy=56.48, sink=51.96, switch=38.36,
         tail=38.2, hold=41.0, vbf=41.8)
DIODE_Y, RESISTOR_Y, DIVIDER_Y, SWITCH_Y = 2.4, 1.8, 2.4, 35.0

# implants and salicide blocks of neighbouring rhigh segments must merge or keep 0.42 um apart
FILTER_PITCH = 1.36
DIVIDER_PITCH = 0.8
CROSSOVER = (0.32, 0.62)     # metal1 crossovers beyond the divider's heads

# metal2 straps above each mirror row's origin, by net
BAND_MIRROR = {"isum": [1.14, 4.64], "band": [2.39, 3.64, 5.64, 7.14, 8.64], "isum_pin": 2.64, "band_out": 7.14}
COPY_ROW = {"sources": [0.7, 1.9], "drains": 3.1}

# upper mirror rows (fingers, length, spine reach) and their drain nets (row, drains, spine side,
# straps, metal4 track). The spine on the left is tied to its row's gate.
UPPER_ROWS = {"comp_mirror": (16, 0.5, 1.3), "fine_mirror": (8, 0.26, 1.06)}
UPPER_NETS = {
    "icp": ("comp_mirror", [0, 3, 4, 7], "left", [1.26, 4.26], 1.26),
    "icn": ("comp_mirror", [1, 2, 5, 6], "right", [2.26, 5.26], 2.26),
    "ifine": ("fine_mirror", [0, 3], "left", [1.26, 3.26], 3.26),
    "vbf": ("fine_mirror", [1, 2], "right", [4.26, 6.26], 4.26),
}


def pick(strips, indices):
    return [strips[i] for i in indices]


def draw_core_bias(lib):
    cell = lib.new_cell("core_bias")
    pins = {}
    lower, upper, right = EDGE + RAIL, RING_TOP + GUARD, WIDTH - EDGE - GUARD
    well = Box(0, upper + WELL_GAP, WELL_RIGHT, HEIGHT)
    left = WELL_RIGHT + WELL_GAP
    vdd_y0 = HEIGHT - R["tap_nwell"] - RAIL

    # substrate rings, pieces abut with their contacts held back from the joints
    for box, held in [
        (Box(EDGE, EDGE, WIDTH - EDGE, lower), ""),
        (Box(EDGE, lower, EDGE + GUARD, upper), "b"),
        (Box(EDGE + GUARD, RING_TOP, right, upper), "lr"),
        (Box(WALL, lower, WALL + GUARD, RING_TOP), "bt"),
        (Box(right, lower, WIDTH - EDGE, N2_TOP + GUARD), "b"),
        (Box(left, upper, left + GUARD, N2_TOP + GUARD), "b"),
        (Box(left + GUARD, N2_TOP, right, N2_TOP + GUARD), "lr"),
    ]:
        tap(cell, "p", box, held)
    vss = Box(0, 0, WIDTH, lower)
    via(cell, 1, vss)

    # pmos well with its ntap ring, the top piece is the vdd rail
    rect(cell, NWELL, *well.corners())
    ring_x0, ring_x1, ring_y0 = R["tap_nwell"], WELL_RIGHT - R["tap_nwell"], well.y0 + R["tap_nwell"]
    p_floor = ring_y0 + GUARD
    for box, held in [
        (Box(ring_x0, ring_y0, ring_x1, p_floor), ""),
        (Box(ring_x0, p_floor, ring_x0 + GUARD, vdd_y0), "bt"),
        (Box(ring_x1 - GUARD, p_floor, ring_x1, vdd_y0), "bt"),
        (Box(ring_x0, vdd_y0, ring_x1, vdd_y0 + RAIL), ""),
    ]:
        tap(cell, "n", box, held)
    vdd = Box(0, vdd_y0, WIDTH, HEIGHT)
    via(cell, 1, vdd)

    # band diode, two rows of 16 fingers sharing one gate bar
    low = mos(cell, "n", 12, 2, 16, X["diode"], DIODE_Y, "top")
    high = mos(cell, "n", 12, 2, 16, X["diode"], DIODE_Y + 12 + 2 * R["bar_gap"] + R["bar"], "bottom")
    gate = low.gate
    extend(cell, low.sources, vss.y1)
    extend(cell, high.sources, RING_TOP)
    extend(cell, low.drains, gate.y0)
    extend(cell, high.drains, gate.y1)
    band_x = low.activ.x1 + 0.75
    band_pad = pad(cell, band_x, gate.cy, 1, 3, 0.8, 0.8)
    rect(cell, M1, gate.x1, gate.y0, band_pad.x0, gate.y1)

    # band line filter, six rhigh segments with both ends at the top
    segments = [resistor(cell, "rhigh", 1, 25, X["filter"] + FILTER_PITCH * i, RESISTOR_Y) for i in range(6)]
    for i in range(5):
        a, b = segments[i][i % 2], segments[i + 1][i % 2]
        rect(cell, M1, a.x0, a.y0, b.x1, a.y1)
    filter_in = pad(cell, segments[0][1].cx, segments[0][1].y0 + 0.2, 1, 3, 0.6)
    filter_out = pad(cell, segments[5][1].cx, segments[5][1].y0 + 0.2, 1, 4, 0.6)

    # vdd/2 divider, xrc1 on the odd segments and xrc2 on the even ones
    # segments two apart are joined at alternate ends, xrc1 by metal1 beyond the heads, xrc2 by metal2
    heads = [resistor(cell, "rppd", 0.5, 20, X["divider"] + DIVIDER_PITCH * i, DIVIDER_Y) for i in range(12)]
    for i in range(10):
        end = (i // 2) % 2
        a, b = heads[i][end], heads[i + 2][end]
        if i % 2:
            near, far = CROSSOVER
            y0, y1 = (a.y0 - far, a.y0 - near) if end == 0 else (a.y1 + near, a.y1 + far)
            for h in (a, b):
                rect(cell, M1, h.x0, min(h.y0, y0), h.x1, max(h.y1, y1))
            rect(cell, M1, a.x0, y0, b.x1, y1)
        else:
            ends = [pad(cell, h.cx, h.y1 - 0.2 if end == 0 else h.y0 + 0.2, 1, 2) for h in (a, b)]
            rect(cell, M2, ends[0].x0, ends[0].y0, ends[1].x1, ends[0].y1)
    a, b = heads[0][1], heads[1][1]
    rect(cell, M1, a.x0, a.y0, b.x1, a.y1)
    vfix = pad(cell, (a.x0 + b.x1) / 2, a.y0 + 0.2, 1, 3)
    h = heads[10][1]
    rect(cell, M1, h.x0, h.y0, h.x1, RING_TOP)
    h = heads[11][1]
    pad(cell, h.cx, h.y0 + 0.2, 1, 3)
    vline(cell, 3, h.cx, h.y0, vdd.y1)
    pad(cell, h.cx, vdd.cy, 2, 3)

    # degeneration and its copy
    rs = {}
    for name in ("comp", "fine"):
        bottom, rs[name] = resistor(cell, "rppd", 2, 26, X[name], RESISTOR_Y)
        rect(cell, M1, bottom.x0, vss.y1, bottom.x1, bottom.y1)

    def diode(m, spine, y):
        """a mirror's gate joined to its drain spine by a metal2 link at height y"""
        link = pad(cell, m.gate.x0 + 0.3, y, 1, 2)
        rect(cell, M2, spine.x0, link.y0, link.x1, link.y1)
        rect(cell, M2, spine.x0, min(spine.y0, link.y0), spine.x1, max(spine.y1, link.y1))

    # band mirror, xpd's drains spread through xpm's
    y = p_floor + 0.5
    pm = mos(cell, "p", 10, 0.5, "D" + "A" * 36 + "D", X["band_mirror"], y, "top")
    extend(cell, pm.sources + pm.dummy_strips, p_floor)
    isum_columns = [2, 6, 11, 15]
    band_drains = [d for i, d in enumerate(pm.drains) if i not in isum_columns]
    isum_spine = pm.comb(cell, pick(pm.drains, isum_columns), "left", [y + t for t in BAND_MIRROR["isum"]],
                         reach=1.3)
    band_spine = pm.comb(cell, band_drains, "right", [y + t for t in BAND_MIRROR["band"]], reach=1.3)
    diode(pm, isum_spine, pm.gate.y0 + 0.2)
    isum_y, band_y = y + BAND_MIRROR["isum_pin"], y + BAND_MIRROR["band_out"]
    pad(cell, isum_spine.cx, isum_y, 2, 3)
    pins["isum"] = (3, Box(0, isum_y - 0.2, isum_spine.cx + 0.2, isum_y + 0.2))
    pad(cell, band_spine.cx, band_y, 2, 4)
    hline(cell, 4, band_spine.cx, band_x, band_y)
    pad(cell, band_x, band_y, 3, 4)

    # compensation and fine mirrors under the vdd rail, drains on metal4 tracks
    y = vdd_y0 - 0.5 - 8
    tracks = {net: y + entry[-1] for net, entry in UPPER_NETS.items()}
    rows, spines = {}, {}
    for name, (fingers, l, _) in UPPER_ROWS.items():
        rows[name] = mos(cell, "p", 8, l, "D" + "A" * fingers + "D", X[name], y, "bottom")
        extend(cell, rows[name].sources + rows[name].dummy_strips, vdd_y0)
    for net, (row, columns, side, heights, _) in UPPER_NETS.items():
        m = rows[row]
        spines[net] = m.comb(cell, pick(m.drains, columns), side, [y + t for t in heights],
                             reach=UPPER_ROWS[row][2])
        if side == "left":
            diode(m, spines[net], m.gate.y1 - 0.2)
        pad(cell, spines[net].cx, tracks[net], 2, 4)

    # fine device beside its copy, separate dummies since no column is vss
    yc = upper + 0.6
    copies = {}
    for net, pattern, x, drain_net in (("comp", "D|" + "A" * 8, X["copy"], "icp"),
                                       ("fine", "A" * 8 + "|D", X["fine_copy"], "ifine")):
        m = mos(cell, "n", 4, 0.5, pattern, x, yc)
        extend(cell, m.dummy_strips, upper)
        drains = m.comb(cell, m.drains, "left", [yc + COPY_ROW["drains"]])
        copies[net] = (m, m.comb(cell, m.sources, "right", [yc + t for t in COPY_ROW["sources"]]))
        pad(cell, drains.cx, yc + COPY_ROW["drains"], 2, 3)
        vline(cell, 3, drains.cx, yc + COPY_ROW["drains"], tracks[drain_net])
        pad(cell, drains.cx, tracks[drain_net], 3, 4)
        hline(cell, 4, spines[drain_net].cx, drains.cx, tracks[drain_net])

    # sources down to their resistors
    m, sources = copies["comp"]
    end = pad(cell, rs["comp"].x1 - 0.4, rs["comp"].y0 + 0.2, 1, 4)
    rect(cell, M2, sources.x0, end.y0, sources.x1, sources.y1)
    pad(cell, sources.cx, end.cy, 2, 4)
    hline(cell, 4, sources.cx, end.cx, end.cy)
    top = pad(cell, vfix.cx, m.gate.y0 + 0.2, 1, 3)
    rect(cell, M3, vfix.x0, vfix.y0, vfix.x1, top.y1)
    m, sources = copies["fine"]
    end = pad(cell, sources.cx, rs["fine"].y0 + 0.2, 1, 2)
    rect(cell, M2, sources.x0, end.y0, sources.x1, sources.y1)

    # gate of the fine device is vctrl
    vctrl = pad(cell, m.gate.x1 - 1.3, m.gate.y0 + 0.2, 1, 3)
    rect(cell, M3, vctrl.x0, vctrl.y0, WIDTH, vctrl.y1)
    pins["vctrl"] = (3, Box(WIDTH - 0.5, vctrl.y0, WIDTH, vctrl.y1))

    # copy sink, two rows on one gate bar with xnc on the outer drains
    ya = N2_TOP - 0.5 - 4
    yb = ya - 4 - 2 * R["bar_gap"] - R["bar"]
    nb = mos(cell, "n", 4, 1, "D" + "A" * 8 + "D", X["sink"], yb, "top")
    na = mos(cell, "n", 4, 1, "D" + "A" * 8 + "D", X["sink"], ya, "bottom")
    extend(cell, na.sources + na.dummy_strips, N2_TOP)
    vss_spine = nb.comb(cell, nb.sources, "left", [yb + 0.8], reach=1.8)
    rect(cell, M2, vss_spine.x0, vss_spine.y0, vss_spine.x1, N2_TOP + 0.45)
    pad(cell, vss_spine.cx, N2_TOP + 0.25, 1, 2)
    icn_rows = [m.comb(cell, pick(m.drains, [0, 3]), "right", [y], reach=1.8) for m, y in ((nb, yb + 3.2),
                                                                                             (na, ya + 0.8))]
    band_rows = [m.comb(cell, pick(m.drains, [1, 2]), "right", [m.activ.y0 + 2.0], reach=2.5) for m in (nb, na)]
    for low_spine, high_spine in (icn_rows, band_rows):
        rect(cell, M2, low_spine.x0, low_spine.y0, low_spine.x1, high_spine.y1)
    link = pad(cell, nb.gate.x1 - 0.3, nb.gate.cy, 1, 2, 0.4, 2 * PAD)
    rect(cell, M2, link.x0, link.y0, icn_rows[0].x1, link.y1)
    pad(cell, icn_rows[0].cx, tracks["icn"], 2, 4)
    hline(cell, 4, spines["icn"].cx, icn_rows[0].cx, tracks["icn"])
    band_right, band_top = band_rows[0].cx, band_rows[1].cy
    pad(cell, band_right, band_top, 2, 4)

    # bypass switch
    sw = mos(cell, "n", 4, 0.13, 2, X["switch"], SWITCH_Y)
    vbn_spine = sw.comb(cell, sw.sources, "left", [SWITCH_Y + 0.6], reach=0.3)
    sw_band = sw.comb(cell, sw.drains, "right", [band_y], reach=0.3)
    g = sw.gate
    hold = pad(cell, X["hold"], g.y0 + 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, hold.x0, g.y1)
    rect(cell, M3, hold.x0, hold.y0, hold.x1, HEIGHT)
    pins["hold"] = (3, Box(hold.x0, HEIGHT - 0.5, hold.x1, HEIGHT))

    # fine tail diode
    nf = mos(cell, "n", 6, 0.26, 4, X["tail"], N2_TOP - 0.5 - 6, "bottom")
    extend(cell, nf.sources, N2_TOP)
    g = nf.gate
    extend(cell, nf.drains, g.y1)
    vbf = pad(cell, X["vbf"], g.y1 - 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, vbf.x0, g.y1)
    rect(cell, M3, vbf.x0, vbf.y0, vbf.x1, HEIGHT)
    pad(cell, vbf.cx, tracks["vbf"], 3, 4)
    hline(cell, 4, spines["vbf"].cx, vbf.cx, tracks["vbf"])
    pins["vbf"] = (3, Box(vbf.x0, HEIGHT - 0.5, vbf.x1, HEIGHT))

    # band line from the diode up past the switch and across to the copy sink
    vline(cell, 3, band_x, band_pad.y0, band_top + 0.2)
    rect(cell, M3, band_x - 0.2, filter_in.y0, filter_in.x1, filter_in.y1)
    pad(cell, sw_band.cx, band_y, 2, 3)
    pad(cell, band_x, band_top, 3, 4)
    hline(cell, 4, band_x, band_right, band_top)

    # filtered band line to the top edge
    vbn_x = vbn_spine.cx
    pad(cell, vbn_x, filter_out.cy, 3, 4)
    rect(cell, M4, vbn_x - 0.2, filter_out.y0, filter_out.x1, filter_out.y1)
    vline(cell, 3, vbn_x, filter_out.y0, HEIGHT)
    pad(cell, vbn_x, SWITCH_Y + 0.6, 2, 3)
    pins["vbn"] = (3, Box(vbn_x - 0.2, HEIGHT - 0.5, vbn_x + 0.2, HEIGHT))

    pins["vdd"] = (2, vdd)
    pins["vss"] = (2, vss)
    for name, (level, box) in pins.items():
        label(cell, level, box, name)
    return cell, pins
