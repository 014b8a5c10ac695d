import sys

import gdstk

GRID = 0.005

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
M1 = (8, 0)
PSD = (14, 0)
M2 = (10, 0)
VIA1 = (19, 0)
M3 = (30, 0)
VIA2 = (29, 0)
M4 = (50, 0)
VIA3 = (49, 0)
M5 = (67, 0)
VIA4 = (66, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
MIM = (36, 0)
VMIM = (129, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


# contacts and vias

CONT_SIZE = 0.16
CONT_SPACE = 0.18
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_PITCH_MANY = 0.19 + 0.29


def count_fit(length, size, space, margin):
    return max(1, int((length - 2 * margin + space + 1e-6) // (size + space)))


def cuts(cell, layer, box, size, space, margin):
    nx = count_fit(box.x1 - box.x0, size, space, margin)
    ny = count_fit(box.y1 - box.y0, size, space, margin)
    if nx > 3 and ny > 3:
        space = max(space, VIA_SPACE + 0.07 if layer in VIAS else 0.2)
        nx = count_fit(box.x1 - box.x0, size, space, margin)
        ny = count_fit(box.y1 - box.y0, size, space, margin)
    width = nx * size + (nx - 1) * space
    height = ny * size + (ny - 1) * space
    x = snap(box.cx - width / 2)
    y = snap(box.cy - height / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x + i * (size + space), y + j * (size + space),
                 x + i * (size + space) + size, y + j * (size + space) + size)


def via(cell, lower, box):
    """vias from metal `lower` (1 to 4) to the one above over box, with both metals drawn"""
    rect(cell, METALS[lower - 1], box.x0, box.y0, box.x1, box.y1)
    rect(cell, METALS[lower], box.x0, box.y0, box.x1, box.y1)
    cuts(cell, VIAS[lower - 1], box, VIA_SIZE, VIA_SPACE, 0.06)


def via_stack(cell, lower, upper, box):
    for level in range(lower, upper):
        via(cell, level, box)


def label(cell, metal, box, name):
    layer = METALS[metal - 1]
    rect(cell, layer, box.x0, box.y0, box.x1, box.y1)
    rect(cell, (layer[0], 2), box.x0, box.y0, box.x1, box.y1)
    cell.add(gdstk.Label(name, (snap(box.cx), snap(box.cy)), layer=layer[0], texttype=2))


# transistors

GATE_TO_CONT = 0.11
CONT_IN_ACTIV = 0.07
POLY_EXTENSION = 0.18
SD_METAL = 0.26


class Mos:
    """multi-finger transistor with vertical fingers, a gate bar above and s/d strips in metal1

    columns alternate source, drain, source from the left; strips[i] is the metal1 box of column i
    """

    def __init__(self, cell, kind, width, length, fingers, x, y, gate_bar="top", well=True):
        self.kind = kind
        self.finger_width = snap(width / fingers)
        self.length = snap(length)
        self.fingers = fingers
        w = self.finger_width
        l = self.length
        pitch = CONT_SIZE + 2 * GATE_TO_CONT + l
        self.pitch = pitch
        left = x + CONT_IN_ACTIV
        self.columns = [snap(left + i * pitch) for i in range(fingers + 1)]
        self.gates = [snap(c + CONT_SIZE + GATE_TO_CONT) for c in self.columns[:-1]]
        right = self.columns[-1] + CONT_SIZE + CONT_IN_ACTIV
        self.activ = Box(x, y, right, y + w)
        rect(cell, ACTIV, x, y, right, y + w)

        # contacts and strips
        n = count_fit(w, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV)
        span = n * CONT_SIZE + (n - 1) * CONT_SPACE
        c0 = snap(y + (w - span) / 2)
        self.strips = []
        for c in self.columns:
            for j in range(n):
                yy = c0 + j * (CONT_SIZE + CONT_SPACE)
                rect(cell, CONT, c, yy, c + CONT_SIZE, yy + CONT_SIZE)
            pad = (SD_METAL - CONT_SIZE) / 2
            top = max(y + w, c0 + span + 0.05)
            bottom = min(y, c0 - 0.05)
            strip = Box(snap(c - pad), bottom, snap(c + CONT_SIZE + pad), top)
            rect(cell, M1, strip.x0, strip.y0, strip.x1, strip.y1)
            self.strips.append(strip)

        # gates and bar
        bar_gap = 0.18
        bar_height = 0.36
        if gate_bar == "top":
            bar_y0 = y + w + bar_gap
            finger_y0, finger_y1 = y - POLY_EXTENSION, bar_y0
        else:
            bar_y0 = y - bar_gap - bar_height
            finger_y0, finger_y1 = bar_y0 + bar_height, y + w + POLY_EXTENSION
        for g in self.gates:
            rect(cell, POLY, g, finger_y0, g + l, finger_y1)
        bar = Box(self.gates[0], bar_y0, self.gates[-1] + l, bar_y0 + bar_height)
        rect(cell, POLY, bar.x0, bar.y0, bar.x1, bar.y1)
        m = count_fit(bar.x1 - bar.x0, CONT_SIZE, 0.24, 0.07)
        cspan = m * CONT_SIZE + (m - 1) * 0.24
        cx0 = snap(bar.cx - cspan / 2)
        cy0 = snap(bar.cy - CONT_SIZE / 2)
        for i in range(m):
            xx = cx0 + i * (CONT_SIZE + 0.24)
            rect(cell, CONT, xx, cy0, xx + CONT_SIZE, cy0 + CONT_SIZE)
        self.gate = Box(min(bar.x0, cx0 - 0.05), cy0 - 0.05,
                        max(bar.x1, cx0 + cspan + 0.05), cy0 + CONT_SIZE + 0.05)
        rect(cell, M1, self.gate.x0, self.gate.y0, self.gate.x1, self.gate.y1)
        self.poly_box = Box(bar.x0, min(finger_y0, bar.y0), bar.x1, max(finger_y1, bar.y1))

        # implants and well
        outline = Box(min(self.activ.x0, self.poly_box.x0), min(self.activ.y0, self.poly_box.y0),
                      max(self.activ.x1, self.poly_box.x1), max(self.activ.y1, self.poly_box.y1))
        self.outline = outline
        if kind == "p":
            rect(cell, PSD, outline.x0 - 0.18, outline.y0 - 0.12, outline.x1 + 0.18, outline.y1 + 0.12)
            if well:
                rect(cell, NWELL, outline.x0 - 0.31, outline.y0 - 0.31, outline.x1 + 0.31, outline.y1 + 0.31)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]

    def comb(self, cell, strips, side, rails, metal_width=0.3, reach=0.6):
        """joins strips with horizontal metal2 straps at the given heights, ending in a metal2 spine

        side is "left" or "right"; returns the spine box
        """
        x_edge = self.activ.x0 - reach if side == "left" else self.activ.x1 + reach
        spine_x0 = x_edge - metal_width if side == "left" else x_edge
        ys = []
        for y in rails:
            y0, y1 = snap(y - metal_width / 2), snap(y + metal_width / 2)
            ys.append((y0, y1))
            if side == "left":
                rect(cell, M2, spine_x0, y0, max(s.x1 for s in strips), y1)
            else:
                rect(cell, M2, min(s.x0 for s in strips), y0, spine_x0 + metal_width, y1)
            for s in strips:
                cy = (y0 + y1) / 2
                box = Box(s.x0, cy - 0.145, s.x1, cy + 0.145)
                cuts(cell, VIA1, box, VIA_SIZE, VIA_SPACE, 0.0)
        spine = Box(spine_x0, min(y[0] for y in ys), spine_x0 + metal_width, max(y[1] for y in ys))
        rect(cell, M2, spine.x0, spine.y0, spine.x1, spine.y1)
        return spine


# taps

def tap(cell, kind, box, cut_box=None):
    """substrate (p) or well (n) tie over box, with contacts and metal1"""
    rect(cell, ACTIV, box.x0, box.y0, box.x1, box.y1)
    cuts(cell, CONT, cut_box or box, CONT_SIZE, CONT_SPACE, 0.08)
    rect(cell, M1, box.x0, box.y0, box.x1, box.y1)
    if kind == "p":
        rect(cell, PSD, box.x0 - 0.03, box.y0 - 0.03, box.x1 + 0.03, box.y1 + 0.03)
    else:
        rect(cell, NWELL, box.x0 - 0.24, box.y0 - 0.24, box.x1 + 0.24, box.y1 + 0.24)


def ring(cell, kind, inner, width=0.5):
    """guard ring of taps just outside inner"""
    o = Box(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y1 + width)
    tap(cell, kind, Box(o.x0, o.y0, o.x1, inner.y0))
    tap(cell, kind, Box(o.x0, inner.y1, o.x1, o.y1))
    tap(cell, kind, Box(o.x0, inner.y0, inner.x0, inner.y1), Box(o.x0, inner.y0 + 0.12, inner.x0, inner.y1 - 0.12))
    tap(cell, kind, Box(inner.x1, inner.y0, o.x1, inner.y1), Box(inner.x1, inner.y0 + 0.12, o.x1, inner.y1 - 0.12))
    return o


# resistors

def resistor(cell, kind, width, length, x, y):
    """straight poly resistor body from y to y + length, heads below and above; returns the head metal boxes"""
    w, l = snap(width), snap(length)
    rect(cell, POLY, x, y - 0.43, x + w, y + l + 0.43)
    rect(cell, PSD, x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    if kind == "rhigh":
        rect(cell, NSD, x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
    rect(cell, SALBLOCK, x - 0.2, y, x + w + 0.2, y + l)
    rect(cell, POLYRES, x, y, x + w, y + l)
    rect(cell, EXTBLOCK, x - 0.18, y - 0.61, x + w + 0.18, y)
    rect(cell, EXTBLOCK, x - 0.2, y, x + w + 0.2, y + l)
    rect(cell, EXTBLOCK, x - 0.18, y + l, x + w + 0.18, y + l + 0.61)
    heads = []
    for c0 in (y - 0.36, y + l + 0.2):
        cuts(cell, CONT, Box(x + 0.07, c0, x + w - 0.07, c0 + CONT_SIZE), CONT_SIZE, CONT_SPACE, 0.0)
        heads.append(Box(x + 0.02, c0 - 0.07, x + w - 0.02, c0 + CONT_SIZE + 0.07))
        rect(cell, M1, *_corners(heads[-1]))
    return heads


def _corners(box):
    return (box.x0, box.y0, box.x1, box.y1)


# mim capacitor

def mim(cell, width, length, x, y):
    """cap_cmim with its bottom plate on metal5 and the top plate on topmetal1; returns (top, bottom) boxes"""
    w, l = snap(width), snap(length)
    rect(cell, MIM, x, y, x + w, y + l)
    bottom = Box(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
    rect(cell, M5, *_corners(bottom))
    top = Box(x + 0.27, y + 0.27, x + w - 0.27, y + l - 0.27)
    rect(cell, TOPMETAL1, *_corners(top))
    nx = int((w - 2 * 0.36 - 0.42) // 1.26) + 1
    ny = int((l - 2 * 0.36 - 0.42) // 1.26) + 1
    x0 = snap(x + (w - (nx - 1) * 1.26 - 0.42) / 2)
    y0 = snap(y + (l - (ny - 1) * 1.26 - 0.42) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, VMIM, x0 + i * 1.26, y0 + j * 1.26, x0 + i * 1.26 + 0.42, y0 + j * 1.26 + 0.42)
    return top, bottom


def topvia(cell, box):
    """topmetal1 down to metal5 over box"""
    rect(cell, TOPMETAL1, *_corners(box))
    rect(cell, M5, *_corners(box))
    nx = max(1, int((box.x1 - box.x0 - 0.84 + 0.42) // 0.84))
    ny = max(1, int((box.y1 - box.y0 - 0.84 + 0.42) // 0.84))
    x0 = snap(box.cx - (nx * 0.42 + (nx - 1) * 0.42) / 2)
    y0 = snap(box.cy - (ny * 0.42 + (ny - 1) * 0.42) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, TOPVIA1, x0 + i * 0.84, y0 + j * 0.84, x0 + i * 0.84 + 0.42, y0 + j * 0.84 + 0.42)


BAR = 0.36
BAR_GAP = 0.18


class Row:
    """one diffusion with vertical fingers, contacts and a metal1 strip in every column

    poly is left to the caller, so fingers of different devices can share the row
    """

    def __init__(self, cell, kind, finger_width, length, gates, x, y):
        w = snap(finger_width)
        self.length = snap(length)
        self.pitch = CONT_SIZE + 2 * GATE_TO_CONT + self.length
        columns = [snap(x + CONT_IN_ACTIV + i * self.pitch) for i in range(gates + 1)]
        self.gates = [snap(c + CONT_SIZE + GATE_TO_CONT) for c in columns[:-1]]
        self.activ = Box(x, y, columns[-1] + CONT_SIZE + CONT_IN_ACTIV, y + w)
        rect(cell, ACTIV, self.activ.x0, y, self.activ.x1, y + w)
        if kind == "p":
            reach = BAR + BAR_GAP + 0.12
            rect(cell, PSD, self.activ.x0 - 0.18, y - reach, self.activ.x1 + 0.18, y + w + reach)

        n = count_fit(w, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV)
        span = n * CONT_SIZE + (n - 1) * CONT_SPACE
        c0 = snap(y + (w - span) / 2)
        pad = (SD_METAL - CONT_SIZE) / 2
        self.strips = []
        for c in columns:
            for j in range(n):
                yy = c0 + j * (CONT_SIZE + CONT_SPACE)
                rect(cell, CONT, c, yy, c + CONT_SIZE, yy + CONT_SIZE)
            strip = Box(snap(c - pad), y, snap(c + CONT_SIZE + pad), y + w)
            rect(cell, M1, strip.x0, strip.y0, strip.x1, strip.y1)
            self.strips.append(strip)

    def finger(self, cell, index, y0, y1):
        x = self.gates[index]
        rect(cell, POLY, x, y0, x + self.length, y1)


def gate_bar(cell, x0, x1, y):
    """poly bar with a row of contacts and metal1 over them; returns the metal1 box"""
    rect(cell, POLY, x0, y, x1, y + BAR)
    m = count_fit(x1 - x0, CONT_SIZE, 0.24, 0.07)
    span = m * CONT_SIZE + (m - 1) * 0.24
    cx0 = snap((x0 + x1 - span) / 2)
    cy0 = snap(y + (BAR - CONT_SIZE) / 2)
    for i in range(m):
        xx = cx0 + i * (CONT_SIZE + 0.24)
        rect(cell, CONT, xx, cy0, xx + CONT_SIZE, cy0 + CONT_SIZE)
    metal = Box(min(x0, cx0 - 0.05), cy0 - 0.05, max(x1, cx0 + span + 0.05), cy0 + CONT_SIZE + 0.05)
    rect(cell, M1, metal.x0, metal.y0, metal.x1, metal.y1)
    return metal


def column_stack(cell, strip, top=3):
    """vias from a metal1 strip up to metal `top` along its length"""
    box = Box(strip.cx - 0.155, strip.y0 + 0.1, strip.cx + 0.155, strip.y1 - 0.1)
    via_stack(cell, 1, top, box)
    return box


def draw_opamp(lib):
    cell = lib.new_cell("opamp")
    pins = {}
    ring_width = 0.5
    edge = 0.03
    floor = edge + ring_width
    pair_pitch = 1.38
    width = snap(2 * (5 * pair_pitch + 0.15 + 0.4 + floor))
    cx = width / 2

    # tail, drain columns aligned under the pair's sources
    tail_bar_y = floor + 0.22
    tail_y = tail_bar_y + BAR + BAR_GAP
    tail = Row(cell, "n", 2.0, 1.0, 8, cx - 4 * pair_pitch - 0.15, tail_y)
    for i in range(8):
        tail.finger(cell, i, tail_bar_y, tail.activ.y1 + POLY_EXTENSION)
    nbias_bar = gate_bar(cell, tail.gates[0], tail.gates[-1] + tail.length, tail_bar_y)

    # input pair, dummy AA BBBB AA dummy, sources at both ends
    pair_y = snap(tail.activ.y1 + 0.7)
    pair = Row(cell, "n", 8.0, 1.0, 10, cx - 5 * pair_pitch - 0.15, pair_y)
    inn_y = pair.activ.y1 + BAR_GAP
    inp_y = inn_y + BAR + 0.22
    bottom = pair.activ.y0 - POLY_EXTENSION
    for i in (1, 2, 7, 8, 0, 9):
        pair.finger(cell, i, bottom, inp_y + BAR)
    for i in (3, 4, 5, 6):
        pair.finger(cell, i, bottom, inn_y + BAR)
    inn_bar = gate_bar(cell, pair.gates[3], pair.gates[6] + pair.length, inn_y)
    inp_bar = gate_bar(cell, pair.gates[1], pair.gates[8] + pair.length, inp_y)

    # dummies share the end columns, so each gate is tied to its column to keep it off and shorted
    for i, end in ((0, pair.strips[0]), (9, pair.strips[-1])):
        pad = gate_bar(cell, pair.gates[i], pair.gates[i] + pair.length, inp_y)
        rect(cell, M1, end.x0, end.y1, end.x1, pad.y1)
        rect(cell, M1, min(pad.x0, end.x0), pad.y0, max(pad.x1, end.x1), pad.y1)

    # substrate ring, its bottom side is the vss rail
    nmos_top = snap(inp_y + BAR + 0.22)
    inner = Box(floor, floor, width - floor, nmos_top)
    outer = ring(cell, "p", inner, ring_width)
    via(cell, 1, Box(0, 0, width, floor))
    pins["vss"] = (2, Box(0, 0, width, floor))

    # common node: tail drains straight up into the pair sources, tied along the gap
    gap = Box(pair.strips[0].x0, tail.activ.y1 + 0.18, pair.strips[-1].x1, pair.activ.y0 - 0.18)
    rect(cell, M1, gap.x0, gap.y0, gap.x1, gap.y1)
    for t, p in zip(tail.strips[0::2], pair.strips[1::2]):
        rect(cell, M1, t.x0, t.y1, t.x1, p.y0)
    for end in (pair.strips[0], pair.strips[-1]):
        rect(cell, M1, end.x0, gap.y0, end.x1, end.y0)

    # tail sources down to the rail
    for s in tail.strips[1::2]:
        box = column_stack(cell, s, 2)
        rect(cell, M2, box.x0, floor / 2, box.x1, box.y1)

    # pmos well and ring
    well_y = snap(outer.y1 + 0.31)
    well_inner_half = 4.55
    well_half = well_inner_half + ring_width + 0.24
    mirror_bar_y = snap(well_y + 0.24 + ring_width + 0.32)
    load_y = mirror_bar_y + BAR + BAR_GAP
    load_pitch = 0.98
    load = Row(cell, "p", 6.0, 0.6, 6, cx - 3 * load_pitch - 0.15, load_y)
    dummy_pad_y = load.activ.y1 + BAR_GAP
    height = snap(dummy_pad_y + BAR + 0.32 + ring_width + 0.24)
    rect(cell, NWELL, cx - well_half, well_y, cx + well_half, height)
    well_inner = Box(cx - well_inner_half, well_y + 0.24 + ring_width,
                     cx + well_inner_half, height - 0.24 - ring_width)
    ring(cell, "n", well_inner, ring_width)
    via(cell, 1, Box(0, well_inner.y1, width, height))
    pins["vdd"] = (2, Box(0, well_inner.y1, width, height))

    # mirror load, dummy A BB A dummy, diode bar below, dummies tied like the pair's
    for i in (1, 2, 3, 4):
        load.finger(cell, i, mirror_bar_y, load.activ.y1 + POLY_EXTENSION)
    for i, end in ((0, load.strips[0]), (5, load.strips[6])):
        load.finger(cell, i, load.activ.y0 - POLY_EXTENSION, dummy_pad_y + BAR)
        pad = gate_bar(cell, load.gates[i], load.gates[i] + load.length, dummy_pad_y)
        rect(cell, M1, end.x0, end.y1, end.x1, pad.y1)
        rect(cell, M1, min(pad.x0, end.x0), pad.y0, max(pad.x1, end.x1), pad.y1)
    mirror_bar = gate_bar(cell, load.gates[1], load.gates[4] + load.length, mirror_bar_y)
    mirror_x = [pair.strips[2].cx, pair.strips[8].cx]
    rect(cell, M1, mirror_x[0] - 0.155, mirror_bar.y0, mirror_x[1] + 0.155, mirror_bar.y1)
    for k in (0, 1, 5, 6):
        s = load.strips[k]
        rect(cell, M1, s.x0, mirror_bar.y0, s.x1, s.y0)
    for k in (2, 4):
        s = load.strips[k]
        rect(cell, M1, s.x0, s.y1, s.x1, well_inner.y1)

    # pair drains, mirror columns at the sides and out columns at the centre
    drain_top = pair.activ.y1 - 0.1
    for x, k in zip(mirror_x, (2, 8)):
        column_stack(cell, pair.strips[k])
        stack = Box(x - 0.155, mirror_bar.cy - 0.155, x + 0.155, mirror_bar.cy + 0.155)
        via_stack(cell, 1, 3, stack)
        rect(cell, M2, stack.x0, stack.y0 - 0.1, stack.x1, stack.y1 + 0.1)
        rect(cell, M3, stack.x0, drain_top, stack.x1, stack.y1)
    out_x = [pair.strips[4].cx, pair.strips[6].cx]
    for k in (4, 6):
        column_stack(cell, pair.strips[k])
    rect(cell, M3, out_x[0] - 0.155, drain_top - 0.5, out_x[1] + 0.155, drain_top)
    column_stack(cell, load.strips[3])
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


def tied_dummy(cell, kind, width, length, x, y, bar, outer):
    """one finger with gate, source and drain tied to the strip named by outer"""
    m = Mos(cell, kind, width, length, 1, x, y, gate_bar=bar, well=False)
    left, right = m.strips
    rect(cell, M1, left.x0, left.y0, right.x1, left.y1)
    tie = left if outer == "left" else right
    g = m.gate
    # a lone 0.26 um bar is too narrow to enclose its contact
    rect(cell, POLY, g.cx - 0.15, g.y0 - 0.05, g.cx + 0.15, g.y1 + 0.05)
    rect(cell, M1, tie.x0, min(tie.y0, g.y0), tie.x1, max(tie.y1, g.y1))
    rect(cell, M1, min(tie.x0, g.x0), g.y0, max(tie.x1, g.x1), g.y1)
    return m


def matched_row(cell, kind, width, length, fingers, x, y, bar):
    """fingers plus a dummy finger sharing each end source column; returns the device and the dummies' outer strips"""
    main = Mos(cell, kind, width, length, fingers, x, y, gate_bar=bar, well=False)
    finger = width / fingers
    left = tied_dummy(cell, kind, finger, length, x - main.pitch, y, bar, "left")
    right = tied_dummy(cell, kind, finger, length, main.columns[-1] - CONT_IN_ACTIV, y, bar, "right")
    return main, [left.strips[0], right.strips[1]]


def pad(cell, x, y, lower, upper, width=0.4, height=0.4):
    box = Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    via_stack(cell, lower, upper, box)
    return box


def extend(cell, strips, y):
    for s in strips:
        rect(cell, M1, s.x0, min(s.y0, y), s.x1, max(s.y1, y))


def pick(strips, indices):
    return [strips[i] for i in indices]


def hline(cell, metal, x0, x1, y, half=0.2):
    rect(cell, metal, x0, y - half, x1, y + half)


def vline(cell, metal, x, y0, y1, half=0.2):
    rect(cell, metal, x - half, y0, x + half, y1)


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
    low = Mos(cell, "n", 192, 2, 16, 1.0, 2.4, gate_bar="top")
    high = Mos(cell, "n", 192, 2, 16, 1.0, 2.4 + 12 + 0.72, gate_bar="bottom")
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
    vline(cell, M3, h.cx, h.y0, vdd.y1)
    pad(cell, h.cx, vdd.cy, 2, 3)

    # degeneration and its copy
    rs = {}
    for name, x in (("comp", 60.9), ("fine", 63.26)):
        bottom, rs[name] = resistor(cell, "rppd", 2, 26, x, 1.8)
        rect(cell, M1, bottom.x0, vss.y1, bottom.x1, bottom.y1)

    # band mirror, xpd's drains spread through xpm's
    y1 = p_floor + 0.5
    pm, ends = matched_row(cell, "p", 360, 0.5, 36, 2.22, y1, "top")
    extend(cell, pm.sources + ends, p_floor)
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
    hline(cell, M4, band_spine.cx, band_x, band_y)
    pad(cell, band_x, band_y, 3, 4)

    # fine and compensation mirrors, sources up to the vdd rail
    y2 = vdd_y0 - 0.5 - 8
    tracks = {"icp": y2 + 1.26, "icn": y2 + 2.26, "ifine": y2 + 3.26, "vbf": y2 + 4.26}
    cm, ends = matched_row(cell, "p", 128, 0.5, 16, 11.02, y2, "bottom")
    extend(cell, cm.sources + ends, vdd_y0)
    icp_spine = cm.comb(cell, pick(cm.drains, [0, 3, 4, 7]), "left", [tracks["icp"], tracks["icp"] + 3], reach=1.3)
    icn_spine = cm.comb(cell, pick(cm.drains, [1, 2, 5, 6]), "right", [tracks["icn"], tracks["icn"] + 3], reach=1.3)
    fm, ends = matched_row(cell, "p", 64, 0.26, 8, 29.02, y2, "bottom")
    extend(cell, fm.sources + ends, vdd_y0)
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
    mc = Mos(cell, "n", 32, 0.5, 8, 46.94, yc)
    mf = Mos(cell, "n", 32, 0.5, 8, 56.48, yc)
    for x, outer in ((mc.activ.x0 - 1.48, "left"), (mf.activ.x1 + 0.3, "right")):
        d = tied_dummy(cell, "n", 4, 0.5, x, yc, "top", outer)
        extend(cell, d.strips, upper)
    icp_low = mc.comb(cell, mc.drains, "left", [yc + 3.1])
    comp_spine = mc.comb(cell, mc.sources, "right", [yc + 0.7, yc + 1.9])
    ifine_low = mf.comb(cell, mf.drains, "left", [yc + 3.1])
    fine_spine = mf.comb(cell, mf.sources, "right", [yc + 0.7, yc + 1.9])
    for name, spine in (("icp", icp_low), ("ifine", ifine_low)):
        pad(cell, spine.cx, yc + 3.1, 2, 3)
        vline(cell, M3, spine.cx, yc + 3.1, tracks[name])
        pad(cell, spine.cx, tracks[name], 3, 4)
        hline(cell, M4, upper_spines[name].cx, spine.cx, tracks[name])

    # sources down to their resistors
    head = rs["comp"]
    end = pad(cell, head.x1 - 0.4, head.y0 + 0.2, 1, 4)
    rect(cell, M2, comp_spine.x0, end.y0, comp_spine.x1, comp_spine.y1)
    pad(cell, comp_spine.cx, end.cy, 2, 4)
    hline(cell, M4, comp_spine.cx, end.cx, end.cy)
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
    nb, _ = matched_row(cell, "n", 32, 1, 8, 51.96, yb, "top")
    na, ends = matched_row(cell, "n", 32, 1, 8, 51.96, ya, "bottom")
    extend(cell, na.sources + ends, n2_top)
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
    hline(cell, M4, icn_spine.cx, icn_x, tracks["icn"])
    band_right = band_rows[0].cx
    band_top = band_rows[1].cy
    pad(cell, band_right, band_top, 2, 4)

    # bypass switch
    sw = Mos(cell, "n", 8, 0.13, 2, 38.36, 35.0)
    vbn_spine = sw.comb(cell, sw.sources, "left", [35.6], reach=0.3)
    sw_band = sw.comb(cell, sw.drains, "right", [band_y], reach=0.3)
    g = sw.gate
    hold = pad(cell, 41.0, g.y0 + 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, hold.x0, g.y1)
    rect(cell, M3, hold.x0, hold.y0, hold.x1, height)
    pins["hold"] = (3, Box(hold.x0, height - 0.5, hold.x1, height))

    # fine tail diode
    nf = Mos(cell, "n", 24, 0.26, 4, 38.2, n2_top - 0.5 - 6, gate_bar="bottom")
    extend(cell, nf.sources, n2_top)
    g = nf.gate
    extend(cell, nf.drains, g.y1)
    vbf = pad(cell, 41.8, g.y1 - 0.2, 1, 3)
    rect(cell, M1, g.x1, g.y0, vbf.x0, g.y1)
    rect(cell, M3, vbf.x0, vbf.y0, vbf.x1, height)
    pad(cell, vbf.cx, tracks["vbf"], 3, 4)
    hline(cell, M4, vbf_spine.cx, vbf.cx, tracks["vbf"])
    pins["vbf"] = (3, Box(vbf.x0, height - 0.5, vbf.x1, height))

    # band line from the diode up past the switch and across to the copy sink
    vline(cell, M3, band_x, band_pad.y0, band_top + 0.2)
    rect(cell, M3, band_x - 0.2, filter_in.y0, filter_in.x1, filter_in.y1)
    pad(cell, sw_band.cx, band_y, 2, 3)
    pad(cell, band_x, band_top, 3, 4)
    hline(cell, M4, band_x, band_right, band_top)

    # filtered band line to the top edge
    vbn_x = vbn_spine.cx
    pad(cell, vbn_x, filter_out.cy, 3, 4)
    rect(cell, M4, vbn_x - 0.2, filter_out.y0, filter_out.x1, filter_out.y1)
    vline(cell, M3, vbn_x, filter_out.y0, height)
    pad(cell, vbn_x, 35.6, 2, 3)
    pins["vbn"] = (3, Box(vbn_x - 0.2, height - 0.5, vbn_x + 0.2, height))

    pins["vdd"] = (2, vdd)
    pins["vss"] = (2, vss)
    for name, (metal, box) in pins.items():
        label(cell, metal, box, name)
    return cell, pins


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


def cut(cell, layer, x, y):
    rect(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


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
            m = Mos(cell, "n", unit_width, 1.0, 1, x, y + 1.0 - unit_width)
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
    cuts(cell, VIA1, shield, VIA_SIZE, VIA_SPACE, 0.01)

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
        m = Mos(cell, "n", switch_width, 0.13, fingers, x0, top - finger)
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
        if fingers == 1:
            # one short finger leaves the bar narrower than its contact
            rect(cell, POLY, g.cx - 0.15, top + 0.18, g.cx + 0.15, top + 0.54)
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


STRAP = 0.6
PIN = 0.6
BUS = 1.0
BAR_HEIGHT = 0.36
DUMMY_GAP = 0.3

# the source side of each pair finger is widened to move the drain strips away from the
# common source strips, whose coupling is most of the output wiring capacitance.
SOURCE_GAP = 0.3


def contact_column(cell, c, y, w, width=SD_METAL):
    n = count_fit(w, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV)
    span = n * CONT_SIZE + (n - 1) * CONT_SPACE
    c0 = snap(y + (w - span) / 2)
    for j in range(n):
        yy = c0 + j * (CONT_SIZE + CONT_SPACE)
        rect(cell, CONT, c, yy, c + CONT_SIZE, yy + CONT_SIZE)
    pad = (width - CONT_SIZE) / 2
    strip = Box(snap(c - pad), y, snap(c + CONT_SIZE + pad), y + w)
    rect(cell, M1, strip.x0, strip.y0, strip.x1, strip.y1)
    return strip


def poly_contacts(cell, bar):
    """contacts along a poly bar, returns the metal1 pad over them"""
    n = count_fit(bar.x1 - bar.x0, CONT_SIZE, CONT_SPACE, 0.07)
    span = n * CONT_SIZE + (n - 1) * CONT_SPACE
    x0 = snap(bar.cx - span / 2)
    y0 = snap(bar.cy - CONT_SIZE / 2)
    for i in range(n):
        xx = x0 + i * (CONT_SIZE + CONT_SPACE)
        rect(cell, CONT, xx, y0, xx + CONT_SIZE, y0 + CONT_SIZE)
    pad = Box(x0 - 0.05, y0 - 0.05, x0 + span + 0.05, y0 + CONT_SIZE + 0.05)
    rect(cell, M1, pad.x0, pad.y0, pad.x1, pad.y1)
    return pad


def lone_dummy(cell, w, l, x, y):
    """single finger on its own Activ with gate, source and drain joined in metal1"""
    columns = [snap(x + CONT_IN_ACTIV), snap(x + CONT_IN_ACTIV + CONT_SIZE + 2 * GATE_TO_CONT + l)]
    gate = snap(columns[0] + CONT_SIZE + GATE_TO_CONT)
    x1 = columns[1] + CONT_SIZE + CONT_IN_ACTIV
    rect(cell, ACTIV, x, y, x1, y + w)
    strips = [contact_column(cell, c, y, w) for c in columns]
    bar_y0 = y + w + BAR_GAP
    rect(cell, POLY, gate, y - POLY_EXTENSION, gate + l, bar_y0)
    half = max(l, BAR_HEIGHT) / 2
    bar = Box(snap(gate + l / 2 - half), bar_y0, snap(gate + l / 2 + half), bar_y0 + BAR_HEIGHT)
    rect(cell, POLY, bar.x0, bar.y0, bar.x1, bar.y1)
    pad = poly_contacts(cell, bar)
    rect(cell, M1, strips[0].x0, y + w - 0.2, strips[1].x1, pad.y1)
    return Box(x, y, x1, y + w), strips


class Pair:
    """devices a and b interdigitated a b a b ..., two fingers around each drain, common source

    each pair of fingers has its own poly bar and contact pad above the Activ; a dummy finger
    on its own Activ sits at each end; the row is centred on cx
    """

    def __init__(self, cell, kind, finger_width, length, pairs, cx, y, source_gap=GATE_TO_CONT):
        w, l = snap(finger_width), snap(length)
        period = 2 * (CONT_SIZE + GATE_TO_CONT + source_gap + l)
        x = snap(cx - (pairs * period + CONT_SIZE + 2 * CONT_IN_ACTIV) / 2)
        columns, gates = [snap(x + CONT_IN_ACTIV)], []
        for i in range(2 * pairs):
            gap = (source_gap, GATE_TO_CONT) if i % 2 == 0 else (GATE_TO_CONT, source_gap)
            gates.append(snap(columns[-1] + CONT_SIZE + gap[0]))
            columns.append(snap(gates[-1] + l + gap[1]))
        right = columns[-1] + CONT_SIZE + CONT_IN_ACTIV
        self.activ = Box(x, y, right, y + w)
        rect(cell, ACTIV, x, y, right, y + w)
        self.strips = [contact_column(cell, c, y, w, CONT_SIZE) for c in columns]

        bar_y0 = y + w + BAR_GAP
        for g in gates:
            rect(cell, POLY, g, y - POLY_EXTENSION, g + l, bar_y0)
        self.pads = []
        for j in range(pairs):
            bar = Box(gates[2 * j], bar_y0, gates[2 * j + 1] + l, bar_y0 + BAR_HEIGHT)
            rect(cell, POLY, bar.x0, bar.y0, bar.x1, bar.y1)
            self.pads.append(poly_contacts(cell, bar))
        self.top = bar_y0 + BAR_HEIGHT

        dummy_width = 2 * (CONT_IN_ACTIV + CONT_SIZE + GATE_TO_CONT) + l
        left_dummy = lone_dummy(cell, w, l, x - DUMMY_GAP - dummy_width, y)
        right_dummy = lone_dummy(cell, w, l, right + DUMMY_GAP, y)
        self.dummy_strips = left_dummy[1] + right_dummy[1]
        self.outline = Box(left_dummy[0].x0, y - POLY_EXTENSION, right_dummy[0].x1, self.top)
        if kind == "p":
            o = self.outline
            rect(cell, PSD, o.x0 - 0.18, o.y0 - 0.12, o.x1 + 0.18, o.y1 + 0.12)

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains_a(self):
        return self.strips[1::4]

    @property
    def drains_b(self):
        return self.strips[3::4]

    @property
    def pads_a(self):
        return self.pads[0::2]

    @property
    def pads_b(self):
        return self.pads[1::2]


def strap(cell, strips, y, width=STRAP):
    """metal2 strap at height y with a Via1 on every strip"""
    x0, x1 = min(s.cx for s in strips) - 0.15, max(s.cx for s in strips) + 0.15
    rect(cell, M2, x0, y - width / 2, x1, y + width / 2)
    for s in strips:
        rect(cell, M1, s.cx - 0.13, y - 0.145, s.cx + 0.13, y + 0.145)
        cuts(cell, VIA1, Box(s.cx - 0.13, y - 0.145, s.cx + 0.13, y + 0.145), VIA_SIZE, VIA_SPACE, 0.0)
    return Box(x0, y - width / 2, x1, y + width / 2)


def gate_strap(cell, pads, y, width=0.3):
    """metal1 stubs from the gate pads up to a metal2 strap at height y"""
    for p in pads:
        rect(cell, M1, p.x0, p.y0, p.x1, y + 0.145)
        cuts(cell, VIA1, Box(p.x0, y - 0.145, p.x1, y + 0.145), VIA_SIZE, VIA_SPACE, 0.01)
    x0, x1 = min(p.x0 for p in pads), max(p.x1 for p in pads)
    rect(cell, M2, x0, y - width / 2, x1, y + width / 2)
    return Box(x0, y - width / 2, x1, y + width / 2)


def draw_vco_cell(lib):
    cell = lib.new_cell("vco_cell")

    # tail rows set the width
    tail_pitch = CONT_SIZE + 2 * GATE_TO_CONT + 2.0
    tail_activ = 2 * CONT_IN_ACTIV + CONT_SIZE + 16 * tail_pitch
    x_tail = 0.95
    W = snap(2 * x_tail + tail_activ)
    c = W / 2

    def mirrored(x0, x1):
        return [(x0, x1), (W - x1, W - x0)]

    # xm9 in four rows of 16 fingers, rows 1/2 and 3/4 share a gate bar
    bar_pitch = 12 + 2 * BAR_GAP + BAR_HEIGHT
    y1 = 2.25
    y2 = y1 + bar_pitch
    mid_bus = (y2 + 12 + 0.25, y2 + 12 + 1.05)
    y3 = mid_bus[1] + 0.25
    y4 = y3 + bar_pitch
    top_bus = (y4 + 12 + 0.25, y4 + 12 + 1.05)
    rows = [
        Mos(cell, "n", 192, 2.0, 16, x_tail, y1, gate_bar="top"),
        Mos(cell, "n", 192, 2.0, 16, x_tail, y2, gate_bar="bottom"),
        Mos(cell, "n", 192, 2.0, 16, x_tail, y3, gate_bar="top"),
        Mos(cell, "n", 192, 2.0, 16, x_tail, y4, gate_bar="bottom"),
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
    aux = Pair(cell, "n", 4, 0.13, 8, c, y_aux, SOURCE_GAP)
    aux_bus = (top_bus[1] + 0.25, y_aux - 0.25)
    extend(cell, aux.sources, aux_bus[0])
    extend(cell, aux.dummy_strips, top_bus[1] - 0.1)
    rect(cell, M1, aux.sources[0].x0, aux_bus[0], aux.sources[-1].x1, aux_bus[1])
    aux_p = strap(cell, aux.drains_a, aux.activ.cy - 1)
    aux_n = strap(cell, aux.drains_b, aux.activ.cy + 1)
    aux_gate_a = gate_strap(cell, aux.pads_a, aux.top + 0.45)
    aux_gate_b = gate_strap(cell, aux.pads_b, aux.top + 1.25)

    fine = []
    fine_width = 2 * CONT_IN_ACTIV + CONT_SIZE + 6 * (CONT_SIZE + 2 * GATE_TO_CONT + 0.26)
    for x0, x1 in mirrored(1.15, 1.15 + fine_width):
        m = Mos(cell, "n", 24, 0.26, 6, x0, y_aux, gate_bar="top")
        extend(cell, m.sources, top_bus[1] - 0.1)
        fine.append((m, strap(cell, m.drains, m.activ.cy)))

    y_main = aux_gate_b.y1 + 1.0 + 0.6 + 0.25
    main = Pair(cell, "n", 10, 0.13, 16, c, y_main, SOURCE_GAP)
    main_bus = (y_main - 0.85, y_main - 0.25)
    extend(cell, main.sources, main_bus[0])
    extend(cell, main.dummy_strips, top_bus[1] - 0.1)
    rect(cell, M1, main.sources[0].x0, main_bus[0], main.sources[-1].x1, main_bus[1])
    main_n = strap(cell, main.drains_b, main.activ.cy - 2.5)
    main_p = strap(cell, main.drains_a, main.activ.cy + 2.5)
    main_gate_a = gate_strap(cell, main.pads_a, main.top + 0.45)
    main_gate_b = gate_strap(cell, main.pads_b, main.top + 1.25)

    # tail node columns
    low = tail_straps[0].y0
    for x0, x1 in mirrored(c - 2.8, c - 2.2):
        rect(cell, M2, x0, low, x1, aux_bus[1])
        cuts(cell, VIA1, Box(x0, aux_bus[0], x1, aux_bus[1]), VIA_SIZE, VIA_SPACE, 0.06)
    for x0, x1 in mirrored(c - 7.3, c - 6.7):
        rect(cell, M2, x0, low, x1, main_bus[1])
        cuts(cell, VIA1, Box(x0, main_bus[0], x1, main_bus[1]), VIA_SIZE, VIA_SPACE, 0.06)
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
    load = Pair(cell, "p", 8, 0.52, 16, c, y_load, 0.25)
    extend(cell, load.sources + load.dummy_strips, ntap_bottom[1] - 0.1)
    load_p = strap(cell, load.drains_a, load.activ.cy - 2)
    load_n = strap(cell, load.drains_b, load.activ.cy + 2)
    load_gate = gate_strap(cell, load.pads, load.top + 0.45)
    vdd_bus = (load_gate.cy + 0.145 + 0.25, load_gate.cy + 0.145 + 1.25)

    y_cross = vdd_bus[1] + 0.25
    cross = Pair(cell, "p", 4, 0.26, 4, c, y_cross, SOURCE_GAP)
    extend(cell, cross.sources + cross.dummy_strips, vdd_bus[1] - 0.1)
    cross_n = strap(cell, cross.drains_b, cross.activ.cy - 1)
    cross_p = strap(cell, cross.drains_a, cross.activ.cy + 1)
    cross_gate_a = gate_strap(cell, cross.pads_a, cross.top + 0.45)
    cross_gate_b = gate_strap(cell, cross.pads_b, cross.top + 1.25)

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


CELL_GAP = 2.0
TRACK = 0.8
TRACK_PITCH = 1.6
COLUMN = 0.8
COLUMN_PITCH = 1.5
BIAS_TOP = -7.0

# ring nets on each stage's pins, auxiliary inputs crossed from the stage two back
STAGES = [
    {"inp": "o3p", "inn": "o3n", "auxp": "o2n", "auxn": "o2p", "outp": "o1p", "outn": "o1n"},
    {"inp": "o1p", "inn": "o1n", "auxp": "o3n", "auxn": "o3p", "outp": "o2p", "outn": "o2n"},
    {"inp": "o2p", "inn": "o2n", "auxp": "o1n", "auxn": "o1p", "outp": "o3p", "outn": "o3n"},
]
RING = ["o1p", "o1n", "o2p", "o2n", "o3p", "o3n"]
REPLICA = {"inp": "v_low", "inn": "v_low", "auxp": "v_low", "auxn": "v_low", "outp": "replica", "outn": "replica"}


def place(top, cell, pins, x, y):
    top.add(gdstk.Reference(cell, (x, y)))
    return {name: (metal, box.moved(x, y)) for name, (metal, box) in pins.items()}


def hbar(top, metal, y, x0, x1, width=TRACK):
    return Box(*rect(top, METALS[metal - 1], x0, y - width / 2, x1, y + width / 2))


def vbar(top, metal, x, y0, y1, width=COLUMN):
    return Box(*rect(top, METALS[metal - 1], x - width / 2, y0, x + width / 2, y1))


def join(top, lower, x, y, size=0.5):
    """vias from metal `lower` to the one above, centred on (x, y)"""
    via(top, lower, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def draw_vco_core(lib):
    top = lib.new_cell("vco_core")
    stage, stage_pins = draw_vco_cell(lib)
    amp_cell, amp_pins = draw_opamp(lib)
    bias_cell, bias_pins = draw_core_bias(lib)
    dac_cell, dac_pins = draw_band_dac(lib)
    (sx0, sy0), (sx1, sy1) = stage.bounding_box()
    width, height = sx1 - sx0, sy1 - sy0

    # row: replica, three ring stages, replica
    row = [place(top, stage, stage_pins, k * (width + CELL_GAP), 0.0) for k in range(5)]
    row_right = 5 * width + 4 * CELL_GAP
    for k in range(4):
        x0, x1 = (k + 1) * width + k * CELL_GAP, (k + 1) * (width + CELL_GAP)
        for rail in ("vss", "vdd"):
            box = row[0][rail][1]
            rect(top, M1, x0, box.y0, x1, box.y1)
            rect(top, M2, x0, box.y0, x1, box.y1)
        for bus in ("vbn", "vbf", "vbp"):
            box = row[0][bus][1]
            rect(top, M4, x0, box.y0, x1, box.y1)

    # right-hand column
    columns = {}
    for k, net in enumerate(["vbp", "vbf", "vbn", "replica", "v_low", "vdd", "vss"]):
        columns[net] = row_right + 2.0 + k * COLUMN_PITCH
    core_right = columns["vss"] + 2.0

    # ring channel above the row
    y = height + 1.2
    shield_low = y
    tracks = {}
    for net in RING:
        y += TRACK_PITCH
        tracks[net] = y
    shield_high = y + TRACK_PITCH
    y_low = shield_high + TRACK_PITCH
    y_replica = y_low + TRACK_PITCH
    core_top = y_replica + 2.0

    ring_pins = [box for k in (1, 2, 3) for name, (metal, box) in row[k].items() if name in STAGES[0]]
    x_left = min(box.x0 for box in ring_pins) - 1.5
    x_right = max(box.x1 for box in ring_pins) + 1.0
    for net in RING:
        hbar(top, 4, tracks[net], x_left, x_right)
    for y_shield in (shield_low, shield_high):
        hbar(top, 4, y_shield, x_left, x_right)
        vbar(top, 3, x_left + 0.4, height - 1.6, y_shield + 0.4)
        join(top, 3, x_left + 0.4, y_shield)
    join(top, 2, x_left + 0.4, height - 1.0)

    labelled = set()
    for k in (1, 2, 3):
        for pin, net in STAGES[k - 1].items():
            box = row[k][pin][1]
            rect(top, M3, box.x0, box.y0, box.x1, core_top)
            via(top, 3, Box(box.x0, tracks[net] - TRACK / 2, box.x1, tracks[net] + TRACK / 2))
            if pin.startswith("out"):
                label(top, 3, Box(box.x0, core_top - 1.0, box.x1, core_top), net)

    # replica inputs and outputs
    for k in (0, 4):
        for pin, net in REPLICA.items():
            box = row[k][pin][1]
            y_net = y_low if net == "v_low" else y_replica
            rect(top, M3, box.x0, box.y0, box.x1, y_net + TRACK / 2)
            via(top, 3, Box(box.x0, y_net - TRACK / 2, box.x1, y_net + TRACK / 2))
    x_first = row[0]["inp"][1].x0 - 1.0
    for net, y_net in (("v_low", y_low), ("replica", y_replica)):
        track = hbar(top, 4, y_net, x_first, columns[net] + COLUMN / 2)
    label(top, 4, Box(x_first, y_replica - TRACK / 2, x_first + 2.0, y_replica + TRACK / 2), "replica")
    x_col = columns["v_low"]
    vbar(top, 3, x_col, -3.5 - TRACK / 2, y_low + TRACK / 2)
    join(top, 3, x_col, y_low)
    join(top, 3, x_col, -3.5)

    # bias blocks under the row, tops on one line
    def below(cell, pins, x):
        (bx0, by0), (bx1, by1) = cell.bounding_box()
        return place(top, cell, pins, x, BIAS_TOP - by1)

    d = below(dac_cell, dac_pins, 0.0)
    b = below(bias_cell, bias_pins, d["vbn_ref"][1].x1 + 4.0)
    a = below(amp_cell, amp_pins, b["vctrl"][1].x1 + 4.0)
    core_bottom = min(b["vss"][1].y0, d["vss"][1].y0, a["vss"][1].y0) - 4.0

    # supplies: bias tops joined in metal2, bottom rail, risers in the column
    vdd_rail = Box(b["vdd"][1].x0, b["vdd"][1].y0, columns["vdd"] + COLUMN / 2, b["vdd"][1].y1)
    rect(top, M2, vdd_rail.x0, vdd_rail.y0, vdd_rail.x1, vdd_rail.y1)
    vss_rail = Box(0.0, core_bottom, core_right, core_bottom + 2.0)
    rect(top, M1, vss_rail.x0, vss_rail.y0, vss_rail.x1, vss_rail.y1)
    rect(top, M2, vss_rail.x0, vss_rail.y0, vss_rail.x1, vss_rail.y1)
    for blocks in (d, a):
        rail = blocks["vss"][1]
        for x in (rail.x0 + 0.6, rail.x1 - 0.6):
            vbar(top, 3, x, vss_rail.y0, rail.y1)
            join(top, 2, x, rail.cy, 0.4)
            join(top, 2, x, vss_rail.cy)
    rail = b["vss"][1]
    rect(top, M2, rail.x0, vss_rail.y1 - 0.1, rail.x1, rail.y1)
    for net, y_rail in (("vdd", row[0]["vdd"][1]), ("vss", row[0]["vss"][1])):
        x = columns[net]
        rect(top, M1, row_right, y_rail.y0, x + COLUMN / 2, y_rail.y1)
        rect(top, M2, row_right, y_rail.y0, x + COLUMN / 2, y_rail.y1)
        y_end = vdd_rail.cy if net == "vdd" else vss_rail.cy
        vbar(top, 3, x, min(y_end, y_rail.cy) - 0.4, max(y_end, y_rail.cy) + 0.4)
        join(top, 2, x, y_rail.cy)
        join(top, 2, x, y_end, 0.4 if net == "vdd" else 0.5)
    rect(top, M2, a["vdd"][1].x0, vdd_rail.y0, a["vdd"][1].x1, vdd_rail.y1)
    label(top, 2, Box(row[0]["vdd"][1].x0, row[0]["vdd"][1].y0, row[0]["vdd"][1].x0 + 4.0, row[0]["vdd"][1].y1), "vdd")
    label(top, 2, Box(vss_rail.x0, vss_rail.y0, vss_rail.x0 + 4.0, vss_rail.y1), "vss")

    # bias buses out of the row into the column and down to the blocks
    buses = {"vbp": -5.0, "vbn": -2.0, "vbf": -0.6}
    for net, y_track in buses.items():
        bus = row[0][net][1]
        x = columns[net]
        rect(top, M4, row_right, bus.y0, x + COLUMN / 2, bus.y1)
        vbar(top, 3, x, y_track - TRACK / 2, bus.y1)
        join(top, 3, x, bus.cy)
        join(top, 3, x, y_track)
        label(top, 3, Box(x - COLUMN / 2, y_track + 2.0, x + COLUMN / 2, y_track + 3.0), net)
    for net in ("vbn", "vbf"):
        pin = b[net][1]
        hbar(top, 4, buses[net], pin.cx - 0.25, columns[net] + COLUMN / 2)
        vbar(top, 3, pin.cx, pin.y0, buses[net] + TRACK / 2, pin.x1 - pin.x0)
        via(top, 3, Box(pin.x0 - 0.05, buses[net] - TRACK / 2, pin.x1 + 0.05, buses[net] + TRACK / 2))

    # op-amp output onto vbp, and the zero resistor to the capacitor
    out = a["out"][1]
    hbar(top, 4, buses["vbp"], out.cx - 0.25, columns["vbp"] + COLUMN / 2)
    vbar(top, 3, out.cx, out.y0, buses["vbp"] + TRACK / 2, out.x1 - out.x0)
    via(top, 3, Box(out.x0 - 0.05, buses["vbp"] - TRACK / 2, out.x1 + 0.05, buses["vbp"] + TRACK / 2))
    x_res = a["vdd"][1].x1 + 4.0
    heads = resistor(top, "rppd", 1.0, 8.0, x_res, BIAS_TOP - 12.0)
    upper, lower = heads[1], heads[0]
    x_riser = upper.cx
    via_stack(top, 1, 3, Box(upper.x0, upper.y0, upper.x1, upper.y0 + 0.5))
    vbar(top, 3, x_riser, upper.y0, buses["vbp"] + TRACK / 2, 0.5)
    join(top, 3, x_riser, buses["vbp"])
    x_cap = x_res + 8.0
    cap_top, cap_bottom = mim(top, 27.0, 27.0, x_cap, BIAS_TOP - 2.0 - 27.0 - 0.6)
    zero_pad = Box(lower.cx - 1.0, lower.y0 - 4.0, lower.cx + 1.0, lower.y0 - 2.0)
    rect(top, M1, lower.x0, zero_pad.y1 - 0.1, lower.x1, lower.y1)
    via_stack(top, 1, 5, zero_pad)
    topvia(top, Box(zero_pad.x0 - 0.2, zero_pad.y0 - 0.2, zero_pad.x1 + 0.2, zero_pad.y1 + 0.2))
    rect(top, TOPMETAL1, zero_pad.x0 - 0.2, zero_pad.y0 - 0.2, cap_top.x0 + 2.0, zero_pad.y0 + 1.64)
    # capacitor's bottom plate to vdd
    tab = Box(cap_bottom.x1 - 4.0, cap_bottom.y1, cap_bottom.x1 - 2.0, vdd_rail.y1)
    rect(top, M5, tab.x0, tab.y0, tab.x1, tab.y1)
    via_stack(top, 2, 5, Box(tab.x0, vdd_rail.y0, tab.x1, vdd_rail.y1))

    # v_low into the op-amp, sense out of it
    inn, inp = a["inn"][1], a["inp"][1]
    x_low = inn.x0 - 1.0
    hbar(top, 4, -3.5, x_low - 0.2, columns["v_low"] + COLUMN / 2)
    vbar(top, 3, x_low, inn.y0, -3.5 + TRACK / 2, 0.4)
    join(top, 3, x_low, -3.5, 0.4)
    rect(top, M3, x_low - 0.2, inn.y0, inn.x1, inn.y1)
    x_sense = inn.x0 - 1.8
    via(top, 3, Box(inp.x0, inp.y0, inp.x1, inp.y1))
    rect(top, M4, x_sense - 0.2, inp.y0, inp.x1, inp.y1)
    via(top, 3, Box(x_sense - 0.2, inp.y0, x_sense + 0.2, inp.y1))
    vbar(top, 3, x_sense, core_bottom + 2.5, inp.y1, 0.4)
    label(top, 3, Box(x_sense - 0.2, core_bottom + 2.5, x_sense + 0.2, core_bottom + 3.5), "sense")
    label(top, 4, Box(columns["v_low"] - 2.5, -3.5 - TRACK / 2, columns["v_low"] - 0.5, -3.5 + TRACK / 2), "v_low")

    # nbias and vctrl down to the bottom edge
    nbias = a["nbias"][1]
    x_nb = nbias.x1 + 1.0
    rect(top, M3, nbias.x0, nbias.y0, x_nb + 0.2, nbias.y1)
    vbar(top, 3, x_nb, core_bottom + 2.5, nbias.y1, 0.4)
    label(top, 3, Box(x_nb - 0.2, core_bottom + 2.5, x_nb + 0.2, core_bottom + 3.5), "nbias")
    vctrl = b["vctrl"][1]
    x_vc = vctrl.x1 + 1.0
    rect(top, M3, vctrl.x0, vctrl.y0, x_vc + 0.2, vctrl.y1)
    vbar(top, 3, x_vc, core_bottom + 2.5, vctrl.y1, 0.4)
    label(top, 3, Box(x_vc - 0.2, core_bottom + 2.5, x_vc + 0.2, core_bottom + 3.5), "vctrl")

    # band dac: codes on the left edge, isum into the mirror, vbn_ref down
    for bit in range(6):
        label(top, 3, d["b%d" % bit][1], "b%d" % bit)
    isum_dac, isum_bias = d["isum"][1], b["isum"][1]
    x_isum = b["vss"][1].x0 - 1.5
    hbar(top, 4, -5.0, isum_dac.cx - 0.25, x_isum + 0.25)
    vbar(top, 3, isum_dac.cx, isum_dac.y0, -5.0 + TRACK / 2, 0.5)
    join(top, 3, isum_dac.cx, -5.0)
    vbar(top, 3, x_isum, isum_bias.y0, -5.0 + TRACK / 2, 0.5)
    join(top, 3, x_isum, -5.0)
    rect(top, M3, x_isum - 0.25, isum_bias.y0, isum_bias.x1, isum_bias.y1)
    vbn_ref = d["vbn_ref"][1]
    x_ref = vbn_ref.x1 + 1.0
    rect(top, M3, vbn_ref.x0, vbn_ref.y0, x_ref + 0.2, vbn_ref.y1)
    vbar(top, 3, x_ref, core_bottom + 2.5, vbn_ref.y1, 0.4)
    label(top, 3, Box(x_ref - 0.2, core_bottom + 2.5, x_ref + 0.2, core_bottom + 3.5), "vbn_ref")

    # hold to the left edge
    hold = b["hold"][1]
    hbar(top, 4, -3.5, 0.0, hold.cx + 0.25)
    vbar(top, 3, hold.cx, hold.y0, -3.5 + TRACK / 2, hold.x1 - hold.x0)
    via(top, 3, Box(hold.x0 - 0.05, -3.5 - TRACK / 2, hold.x1 + 0.05, -3.5 + TRACK / 2))
    label(top, 4, Box(0.0, -3.5 - TRACK / 2, 2.0, -3.5 + TRACK / 2), "hold")
    return top

if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_vco_core(lib)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = top.bounding_box()
    print("vco_core %.2f x %.2f um" % (x1 - x0, y1 - y0))
