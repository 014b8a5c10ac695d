from devices import (M1, M2, M3, M4, NWELL, Box, extend, hline, label, mos, pad, rect, resistor, tap,
                     via, vline)


def pick(strips, indices):
    return [strips[i] for i in indices]


def draw_core_bias(lib):
    cell = lib.new_cell("core_bias")
    pins = {}

    # floorplan
    width = 66.43
    rail = 0.8
    guard = 0.5
    inset = 0.12
    ring_top = 29.0
    divider = 41.0
    well = Box(0, 30.12, 36.42, 52.78)
    n2_left = 37.04
    n2_top = 50.7
    vdd_y0 = 51.74
    height = well.y1
    right_x0 = width - 0.03 - guard

    # substrate rings, pieces abut with their contacts held back from the joints
    lower, upper = 0.03 + rail, ring_top + guard
    for box, cut in [
        (Box(0.03, 0.03, width - 0.03, lower), None),
        (Box(0.03, lower, 0.53, upper), Box(0.03, lower + inset, 0.53, upper)),
        (Box(0.53, ring_top, right_x0, upper), Box(0.53 + inset, ring_top, right_x0 - inset, upper)),
        (Box(divider, lower, divider + guard, ring_top), Box(divider, lower + inset, divider + guard, ring_top - inset)),
        (Box(right_x0, lower, width - 0.03, n2_top + guard), Box(right_x0, lower + inset, width - 0.03, n2_top + guard)),
        (Box(n2_left, upper, n2_left + guard, n2_top + guard), Box(n2_left, upper + inset, n2_left + guard, n2_top + guard)),
        (Box(n2_left + guard, n2_top, right_x0, n2_top + guard), Box(n2_left + guard + inset, n2_top, right_x0 - inset, n2_top + guard)),
    ]:
        tap(cell, "p", box, cut)
    vss = Box(0, 0, width, lower)
    via(cell, 1, vss)

    # pmos well with its ntap ring, the top piece is the vdd rail
    rect(cell, NWELL, well.x0, well.y0, well.x1, well.y1)
    ring_bottom = well.y0 + 0.24
    p_floor = ring_bottom + guard
    tap(cell, "n", Box(0.24, ring_bottom, 36.18, p_floor))
    tap(cell, "n", Box(0.24, p_floor, 0.74, vdd_y0), Box(0.24, p_floor + inset, 0.74, vdd_y0 - inset))
    tap(cell, "n", Box(35.68, p_floor, 36.18, vdd_y0), Box(35.68, p_floor + inset, 36.18, vdd_y0 - inset))
    tap(cell, "n", Box(0.24, vdd_y0, 36.18, vdd_y0 + rail))
    vdd = Box(0, vdd_y0, width, height)
    via(cell, 1, vdd)

    # band diode, two rows of 16 fingers sharing one gate bar
    low = mos(cell, "n", 12, 2, 16, 1.0, 2.4, "top")
    high = mos(cell, "n", 12, 2, 16, 1.0, 2.4 + 12 + 0.72, "bottom")
    gate = low.gate
    extend(cell, low.sources, vss.y1)
    extend(cell, high.sources, ring_top)
    extend(cell, low.drains, gate.y0)
    extend(cell, high.drains, gate.y1)
    band_x = low.activ.x1 + 0.75
    band_pad = pad(cell, band_x, gate.cy, 1, 3, 0.8, 0.8)
    rect(cell, M1, gate.x1, gate.y0, band_pad.x0, gate.y1)

    # band line filter, six rhigh segments with both ends at the top
    # implants and salicide blocks of neighbouring segments must merge or keep 0.42 um apart
    filter_heads = [resistor(cell, "rhigh", 1, 25, 42.1 + 1.36 * i, 1.8) for i in range(6)]
    for i in range(5):
        a, b = filter_heads[i][i % 2], filter_heads[i + 1][i % 2]
        rect(cell, M1, a.x0, a.y0, b.x1, a.y1)
    head = filter_heads[0][1]
    filter_in = pad(cell, head.cx, head.y0 + 0.2, 1, 3, 0.6)
    head = filter_heads[5][1]
    filter_out = pad(cell, head.cx, head.y0 + 0.2, 1, 4, 0.6)

    # vdd/2 divider, xrc1 on the odd segments and xrc2 on the even ones
    # xrc1 crosses over in metal1 beyond the heads, xrc2 in metal2
    heads = [resistor(cell, "rppd", 0.5, 20, 50.75 + 0.8 * i, 2.4) for i in range(12)]
    for first in (1, 3, 5, 7, 9):
        end = 0 if first in (1, 5, 9) else 1
        a, b = heads[first][end], heads[first + 2][end]
        y0, y1 = (a.y0 - 0.62, a.y0 - 0.32) if end == 0 else (a.y1 + 0.32, a.y1 + 0.62)
        for h in (a, b):
            rect(cell, M1, h.x0, min(h.y0, y0), h.x1, max(h.y1, y1))
        rect(cell, M1, a.x0, y0, b.x1, y1)
    for first in (0, 2, 4, 6, 8):
        end = 0 if first in (0, 4, 8) else 1
        ends = []
        for h in (heads[first][end], heads[first + 2][end]):
            ends.append(pad(cell, h.cx, h.y1 - 0.2 if end == 0 else h.y0 + 0.2, 1, 2))
        rect(cell, M2, ends[0].x0, ends[0].y0, ends[1].x1, ends[0].y1)
    a, b = heads[0][1], heads[1][1]
    rect(cell, M1, a.x0, a.y0, b.x1, a.y1)
    vfix = pad(cell, (a.x0 + b.x1) / 2, a.y0 + 0.2, 1, 3)
    h = heads[10][1]
    rect(cell, M1, h.x0, h.y0, h.x1, ring_top)
    h = heads[11][1]
    pad(cell, h.cx, h.y0 + 0.2, 1, 3)
    vline(cell, 3, h.cx, h.y0, vdd.y1)
    pad(cell, h.cx, vdd.cy, 2, 3)

    # degeneration and its copy
    rs = {}
    for name, x in (("comp", 60.9), ("fine", 63.26)):
        bottom, rs[name] = resistor(cell, "rppd", 2, 26, x, 1.8)
        rect(cell, M1, bottom.x0, vss.y1, bottom.x1, bottom.y1)

    # band mirror, xpd's drains spread through xpm's
    y1 = p_floor + 0.5
    pm = mos(cell, "p", 10, 0.5, "D" + "A" * 36 + "D", 2.22, y1, "top")
    extend(cell, pm.sources + pm.dummy_strips, p_floor)
    isum_columns = [2, 6, 11, 15]
    isum_drains = pick(pm.drains, isum_columns)
    band_drains = [d for i, d in enumerate(pm.drains) if i not in isum_columns]
    isum_spine = pm.comb(cell, isum_drains, "left", [y1 + 1.14, y1 + 4.64], reach=1.3)
    band_spine = pm.comb(cell, band_drains, "right", [y1 + 2.39, y1 + 3.64, y1 + 5.64, y1 + 7.14, y1 + 8.64], reach=1.3)
    g = pm.gate
    link = pad(cell, g.x0 + 0.3, g.y0 + 0.2, 1, 2)
    rect(cell, M2, isum_spine.x0, link.y0, link.x1, link.y1)
    rect(cell, M2, isum_spine.x0, isum_spine.y0, isum_spine.x1, link.y1)
    isum_y = y1 + 2.64
    pad(cell, isum_spine.cx, isum_y, 2, 3)
    pins["isum"] = (3, Box(0, isum_y - 0.2, isum_spine.cx + 0.2, isum_y + 0.2))
    band_y = y1 + 7.14
    pad(cell, band_spine.cx, band_y, 2, 4)
    hline(cell, 4, band_spine.cx, band_x, band_y)
    pad(cell, band_x, band_y, 3, 4)

    # fine and compensation mirrors, sources up to the vdd rail
    y2 = vdd_y0 - 0.5 - 8
    tracks = {"icp": y2 + 1.26, "icn": y2 + 2.26, "ifine": y2 + 3.26, "vbf": y2 + 4.26}
    cm = mos(cell, "p", 8, 0.5, "D" + "A" * 16 + "D", 11.02, y2, "bottom")
    extend(cell, cm.sources + cm.dummy_strips, vdd_y0)
    icp_spine = cm.comb(cell, pick(cm.drains, [0, 3, 4, 7]), "left", [tracks["icp"], tracks["icp"] + 3], reach=1.3)
    icn_spine = cm.comb(cell, pick(cm.drains, [1, 2, 5, 6]), "right", [tracks["icn"], tracks["icn"] + 3], reach=1.3)
    fm = mos(cell, "p", 8, 0.26, "D" + "A" * 8 + "D", 29.02, y2, "bottom")
    extend(cell, fm.sources + fm.dummy_strips, vdd_y0)
    ifine_spine = fm.comb(cell, pick(fm.drains, [0, 3]), "left", [tracks["icp"], tracks["ifine"]], reach=1.06)
    vbf_spine = fm.comb(cell, pick(fm.drains, [1, 2]), "right", [tracks["vbf"], tracks["vbf"] + 2], reach=1.06)
    for m, spine in ((cm, icp_spine), (fm, ifine_spine)):
        g = m.gate
        link = pad(cell, g.x0 + 0.3, g.y1 - 0.2, 1, 2)
        rect(cell, M2, spine.x0, link.y0, link.x1, link.y1)
        rect(cell, M2, spine.x0, link.y0, spine.x1, spine.y1)
    upper_spines = {"icp": icp_spine, "icn": icn_spine, "ifine": ifine_spine, "vbf": vbf_spine}
    for name, spine in upper_spines.items():
        pad(cell, spine.cx, tracks[name], 2, 4)

    # fine device beside its copy, separate dummies since no column is vss
    yc = upper + 0.6
    mc = mos(cell, "n", 4, 0.5, "D|" + "A" * 8, 46.94, yc)
    mf = mos(cell, "n", 4, 0.5, "A" * 8 + "|D", 56.48, yc)
    extend(cell, mc.dummy_strips + mf.dummy_strips, upper)
    icp_low = mc.comb(cell, mc.drains, "left", [yc + 3.1])
    comp_spine = mc.comb(cell, mc.sources, "right", [yc + 0.7, yc + 1.9])
    ifine_low = mf.comb(cell, mf.drains, "left", [yc + 3.1])
    fine_spine = mf.comb(cell, mf.sources, "right", [yc + 0.7, yc + 1.9])
    for name, spine in (("icp", icp_low), ("ifine", ifine_low)):
        pad(cell, spine.cx, yc + 3.1, 2, 3)
        vline(cell, 3, spine.cx, yc + 3.1, tracks[name])
        pad(cell, spine.cx, tracks[name], 3, 4)
        hline(cell, 4, upper_spines[name].cx, spine.cx, tracks[name])

    # sources down to their resistors
    head = rs["comp"]
    end = pad(cell, head.x1 - 0.4, head.y0 + 0.2, 1, 4)
    rect(cell, M2, comp_spine.x0, end.y0, comp_spine.x1, comp_spine.y1)
    pad(cell, comp_spine.cx, end.cy, 2, 4)
    hline(cell, 4, comp_spine.cx, end.cx, end.cy)
    end = pad(cell, fine_spine.cx, rs["fine"].y0 + 0.2, 1, 2)
    rect(cell, M2, fine_spine.x0, end.y0, fine_spine.x1, fine_spine.y1)

    # gates of the pair
    g = mc.gate
    top = pad(cell, vfix.cx, g.y0 + 0.2, 1, 3)
    rect(cell, M3, vfix.x0, vfix.y0, vfix.x1, top.y1)
    g = mf.gate
    vctrl = pad(cell, g.x1 - 1.3, g.y0 + 0.2, 1, 3)
    rect(cell, M3, vctrl.x0, vctrl.y0, width, vctrl.y1)
    pins["vctrl"] = (3, Box(width - 0.5, vctrl.y0, width, vctrl.y1))

    # copy sink, two rows on one gate bar with xnc on the outer drains
    ya = n2_top - 0.5 - 4
    yb = ya - 4.72
    nb = mos(cell, "n", 4, 1, "D" + "A" * 8 + "D", 51.96, yb, "top")
    na = mos(cell, "n", 4, 1, "D" + "A" * 8 + "D", 51.96, ya, "bottom")
    extend(cell, na.sources + na.dummy_strips, n2_top)
    vss_spine = nb.comb(cell, nb.sources, "left", [yb + 0.8], reach=1.8)
    rect(cell, M2, vss_spine.x0, vss_spine.y0, vss_spine.x1, n2_top + 0.45)
    pad(cell, vss_spine.cx, n2_top + 0.25, 1, 2)
    icn_rows, band_rows = [], []
    for m, icn_y in ((nb, yb + 3.2), (na, ya + 0.8)):
        icn_rows.append(m.comb(cell, pick(m.drains, [0, 3]), "right", [icn_y], reach=1.8))
        band_rows.append(m.comb(cell, pick(m.drains, [1, 2]), "right", [m.activ.y0 + 2.0], reach=2.5))
    for low_spine, high_spine in (icn_rows, band_rows):
        rect(cell, M2, low_spine.x0, low_spine.y0, low_spine.x1, high_spine.y1)
    g = nb.gate
    link = pad(cell, g.x1 - 0.3, g.cy, 1, 2, 0.4, 0.31)
    rect(cell, M2, link.x0, link.y0, icn_rows[0].x1, link.y1)
    icn_x = icn_rows[0].cx
    pad(cell, icn_x, tracks["icn"], 2, 4)
    hline(cell, 4, icn_spine.cx, icn_x, tracks["icn"])
    band_right = band_rows[0].cx
    band_top = band_rows[1].cy
    pad(cell, band_right, band_top, 2, 4)

    # bypass switch
    sw = mos(cell, "n", 4, 0.13, 2, 38.36, 35.0)
    vbn_spine = sw.comb(cell, sw.sources, "left", [35.6], reach=0.3)
    sw_band = sw.comb(cell, sw.drains, "right", [band_y], reach=0.3)
    g = sw.gate
    hold = pad(cell, 41.0, g.y0 + 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, hold.x0, g.y1)
    rect(cell, M3, hold.x0, hold.y0, hold.x1, height)
    pins["hold"] = (3, Box(hold.x0, height - 0.5, hold.x1, height))

    # fine tail diode
    nf = mos(cell, "n", 6, 0.26, 4, 38.2, n2_top - 0.5 - 6, "bottom")
    extend(cell, nf.sources, n2_top)
    g = nf.gate
    extend(cell, nf.drains, g.y1)
    vbf = pad(cell, 41.8, g.y1 - 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, vbf.x0, g.y1)
    rect(cell, M3, vbf.x0, vbf.y0, vbf.x1, height)
    pad(cell, vbf.cx, tracks["vbf"], 3, 4)
    hline(cell, 4, vbf_spine.cx, vbf.cx, tracks["vbf"])
    pins["vbf"] = (3, Box(vbf.x0, height - 0.5, vbf.x1, height))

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
    vline(cell, 3, vbn_x, filter_out.y0, height)
    pad(cell, vbn_x, 35.6, 2, 3)
    pins["vbn"] = (3, Box(vbn_x - 0.2, height - 0.5, vbn_x + 0.2, height))

    pins["vdd"] = (2, vdd)
    pins["vss"] = (2, vss)
    for name, (metal, box) in pins.items():
        label(cell, metal, box, name)
    return cell, pins
