import gdstk

# layers
ACTIV, POLY, CONT, NSD, PSD, NWELL = (1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)
SALBLOCK, EXTBLOCK, POLYRES, MIM, VMIM = (28, 0), (111, 0), (128, 0), (36, 0), (129, 0)
M1, M2, M3, M4, M5, TOPMETAL1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

# rules, in um
RULES = dict(
    grid=0.005,

    # contacts and gates
    cont=0.16, cont_space=0.18, cont_in_activ=0.07, cont_in_poly=0.07, cont_in_metal=0.05,
    cont_space_array=0.2,     # more than three by three contacts
    tap_cont_margin=0.08, gate_to_cont=0.11,
    poly_extension=0.18,      # gate past activ
    bar=0.36, bar_space=0.22, # gate bar height, and between stacked bars
    bar_gap=0.18,             # activ to the first bar
    bar_min=0.3,              # narrowest bar that encloses its contact
    strip=0.26,               # source and drain metal1
    dummy_gap=0.3,            # a dummy on its own activ

    # implants, taps and wells
    psd_over_x=0.18, psd_over_y=0.12, tap_psd=0.03, tap_nwell=0.24,
    well_space=0.31,          # nwell to a substrate tap
    ring_inset=0.12,          # contacts held back from a ring's corners

    # vias
    via=0.19, via_space=0.22, via_space_array=0.29, via_margin=0.06, via_enclosure=0.01, via_endcap=0.05,
    via_landing=0.29,         # metal1 round a Via1 on a strip

    # resistors
    res_head=0.43,            # poly past the body
    res_implant=0.61, res_implant_side=0.18, res_block=0.2,
    res_cont_low=0.36, res_cont_high=0.2, res_head_metal=0.02,

    # mim and top metal
    mim_plate=0.6,            # metal5 past the mim
    mim_top_inset=0.27, vmim=0.42, vmim_pitch=1.26, vmim_margin=0.36, topvia=0.42, topvia_pitch=0.84,
)
R = RULES
GRID = R["grid"]
LANDING = R["via_landing"] / 2
PAD = R["via"] / 2 + R["via_margin"]        # half a via pad's side
END = R["via"] / 2 + R["via_endcap"]        # half a line ending on a via
NARROW = R["via"] / 2 + R["via_enclosure"]  # half a line across a via


def snap(value):
    return round(value / GRID) * GRID


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    cx = property(lambda self: (self.x0 + self.x1) / 2)
    cy = property(lambda self: (self.y0 + self.y1) / 2)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def corners(self):
        return (self.x0, self.y0, self.x1, self.y1)


def centred(x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    return Box(x - half_x, y - half_y, x + half_x, y + half_y)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return Box(x0, y0, x1, y1)


def fill(cell, layer, box):
    return rect(cell, layer, *box.corners())


def metal(cell, level, x0, y0, x1, y1):
    return rect(cell, METALS[level - 1], x0, y0, x1, y1)


def hline(cell, level, x0, x1, y, half=0.2):
    return metal(cell, level, x0, y - half, x1, y + half)


def vline(cell, level, x, y0, y1, half=0.2):
    return metal(cell, level, x - half, y0, x + half, y1)


def label(cell, level, box, name):
    layer = METALS[level - 1]
    fill(cell, layer, box)
    fill(cell, (layer[0], 2), box)
    cell.add(gdstk.Label(name, (snap(box.cx), snap(box.cy)), layer=layer[0], texttype=2))


# cuts and vias

def count_fit(length, size, space, margin):
    return max(1, int((length - 2 * margin + space + 1e-6) // (size + space)))


def array(cell, layer, x0, y0, size, pitch, nx, ny):
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def cuts(cell, layer, box, margin=0.0, size=R["via"], space=R["via_space"]):
    width, height = box.x1 - box.x0, box.y1 - box.y0
    nx, ny = count_fit(width, size, space, margin), count_fit(height, size, space, margin)
    if nx > 3 and ny > 3:
        space = max(space, R["via_space_array"] if layer in VIAS else R["cont_space_array"])
        nx, ny = count_fit(width, size, space, margin), count_fit(height, size, space, margin)
    x = snap(box.cx - (nx * size + (nx - 1) * space) / 2)
    y = snap(box.cy - (ny * size + (ny - 1) * space) / 2)
    array(cell, layer, x, y, size, size + space, nx, ny)


def cut(cell, layer, x, y):
    fill(cell, layer, centred(x, y, R["via"] / 2))


def via(cell, lower, box):
    """metal `lower` and the one above over box, joined by vias"""
    fill(cell, METALS[lower - 1], box)
    fill(cell, METALS[lower], box)
    cuts(cell, VIAS[lower - 1], box, R["via_margin"])


def via_stack(cell, lower, upper, box):
    for level in range(lower, upper):
        via(cell, level, box)


def pad(cell, x, y, lower, upper, width=0.4, height=0.4):
    box = centred(x, y, width / 2, height / 2)
    via_stack(cell, lower, upper, box)
    return box


# transistors

def gate_bar(cell, x0, x1, y):
    """poly bar with a row of contacts; returns the metal1 over them"""
    cont, space, enclosure = R["cont"], R["cont_space"], R["cont_in_metal"]
    rect(cell, POLY, x0, y, x1, y + R["bar"])
    count = count_fit(x1 - x0, cont, space, R["cont_in_poly"])
    span = count * cont + (count - 1) * space
    cx0, cy0 = snap((x0 + x1 - span) / 2), snap(y + (R["bar"] - cont) / 2)
    array(cell, CONT, cx0, cy0, cont, cont + space, count, 1)

    # a single short finger leaves the bar narrower than its contact needs
    if x1 - x0 < R["bar_min"]:
        half = R["bar_min"] / 2
        rect(cell, POLY, (x0 + x1) / 2 - half, y, (x0 + x1) / 2 + half, y + R["bar"])
    return rect(cell, M1, min(x0, cx0 - enclosure), cy0 - enclosure,
                max(x1, cx0 + span + enclosure), cy0 + cont + enclosure)


class Device:
    # strips run from the first device finger's left column to the last one's right column
    def __init__(self, activ, outline, columns, first, last, sides, pads):
        self.activ, self.outline, self.top = activ, outline, outline.y1
        self.columns, self.sides, self.lettered_pads = columns, sides, pads
        self.strips = columns[first:last + 1]
        self.sources, self.drains = self.strips[0::2], self.strips[1::2]
        self.dummy_strips = columns[:first] + columns[last + 1:]
        self.pads = [bar for letter, bar in pads if letter != "D"]
        self.gate = self.pads[0]

    def pads_of(self, letter):
        return [bar for name, bar in self.lettered_pads if name == letter]

    def drains_of(self, letter):
        """drains with a finger of `letter` on both sides"""
        return [s for s in self.drains if self.sides[self.columns.index(s)] == (letter, letter)]

    def comb(self, cell, strips, side, rails, width=0.3, reach=0.6):
        """metal2 straps over strips at the heights in rails, joined by a spine beside the activ"""
        spine_x0 = self.activ.x0 - reach - width if side == "left" else self.activ.x1 + reach
        low, high = [], []
        for y in rails:
            y0, y1 = snap(y - width / 2), snap(y + width / 2)
            low.append(y0)
            high.append(y1)
            if side == "left":
                rect(cell, M2, spine_x0, y0, max(s.x1 for s in strips), y1)
            else:
                rect(cell, M2, min(s.x0 for s in strips), y0, spine_x0 + width, y1)
            for s in strips:
                cuts(cell, VIA1, Box(s.x0, (y0 + y1) / 2 - LANDING, s.x1, (y0 + y1) / 2 + LANDING))
        return rect(cell, M2, spine_x0, min(low), spine_x0 + width, max(high))


def mos(cell, kind, w, l, fingers, x, y, gates="top", strip=R["strip"], source_gap=R["gate_to_cont"],
        centred=False):
    """every MOS of the core: fingers of width w and length l in a row

    fingers is a count, or a pattern with a letter for each finger: devices A, B, ..., dummies D
    and a break in the activ at |. A dummy beside a device shares its column and is tied to its
    outer column, gate included; one past a break stands dummy_gap away. gates gives each letter
    its bar side, "top" or "bottom", or (side, level) for a bar stacked above the first. Every run
    of one letter has its own bar, and a stacked bar spans its letter's whole row. x is the left
    edge of the device's own activ, or its centre.
    """
    pattern = fingers if isinstance(fingers, str) else "A" * fingers
    w, l = snap(w), snap(l)
    cont, g2c, inset, space = R["cont"], R["gate_to_cont"], R["cont_in_activ"], R["cont_space"]
    sides = {"A": gates} if isinstance(gates, str) else dict(gates)
    sides = {letter: (side, 0) if isinstance(side, str) else side for letter, side in sides.items()}
    sides.update({letter: sides[min(sides)] for letter in set(pattern) - set(sides) - {"|"}})

    # columns and fingers (letter, gate x, left column, segment) from x = 0, a source gap beside
    # every source
    columns, fingers, diffusions, cursor = [], [], [], 0.0
    for number, segment in enumerate(pattern.split("|")):
        cursor += R["dummy_gap"] if number else 0
        devices = [i for i, letter in enumerate(segment) if letter != "D"]
        diffusions.append([len(columns)])
        columns.append(cursor + inset)
        for i, letter in enumerate(segment):
            source = bool(devices) and (i - devices[0]) % 2 == 0
            gaps = (source_gap, g2c) if source else (g2c, source_gap if devices else g2c)
            fingers.append((letter, columns[-1] + cont + gaps[0], len(columns) - 1, number))
            columns.append(fingers[-1][1] + l + gaps[1])
        diffusions[-1].append(len(columns) - 1)
        cursor = columns[-1] + cont + inset
    used = [f for f in fingers if f[0] != "D"]
    first, last = used[0][2], used[-1][2] + 1
    sides_of = [[None, None] for _ in columns]
    for letter, _, k, _ in fingers:
        sides_of[k][1] = sides_of[k + 1][0] = letter
    left, right = columns[first] - inset, columns[last] + cont + inset
    shift = snap(x - (left + right) / 2) if centred else x - left
    columns = [snap(c + shift) for c in columns]
    fingers = [(letter, snap(g + shift), k, number) for letter, g, k, number in fingers]
    activ = Box(snap(left + shift), y, snap(right + shift), y + w)

    # activ, contacts and strips
    count = count_fit(w, cont, space, inset)
    c0 = snap(y + (w - count * cont - (count - 1) * space) / 2)
    for start, end in diffusions:
        rect(cell, ACTIV, columns[start] - inset, y, columns[end] + cont + inset, y + w)
    strips = []
    for k, c in enumerate(columns):
        for j in range(count):
            rect(cell, CONT, c, c0 + j * (cont + space), c + cont, c0 + j * (cont + space) + cont)
        half = ((strip if first <= k <= last else R["strip"]) - cont) / 2
        strips.append(rect(cell, M1, snap(c - half), y, snap(c + cont + half), y + w))

    # bars, one per run or one per stacked letter
    groups = []
    for i, (letter, _, _, number) in enumerate(fingers):
        stacked = letter != "D" and sides[letter][1] > 0
        adjacent = i > 0 and fingers[i - 1][3] == number
        joined = [g for g in groups if g[0] == letter and (stacked or (adjacent and g[-1] == i - 1))]
        if joined:
            joined[-1].append(i)
        else:
            groups.append([letter, i])
    pads, bar_of, y_low, y_high = [], {}, y - R["poly_extension"], y + w + R["poly_extension"]
    for letter, *members in groups:
        side, level = sides[letter]
        step = level * (R["bar"] + R["bar_space"])
        bar_y = y + w + R["bar_gap"] + step if side == "top" else y - R["bar_gap"] - R["bar"] - step
        pads.append((letter, gate_bar(cell, fingers[members[0]][1], fingers[members[-1]][1] + l, bar_y)))
        bar_of.update({i: (side, bar_y, pads[-1][1]) for i in members})
        y_low, y_high = min(y_low, bar_y), max(y_high, bar_y + R["bar"])
    for i, (letter, g, k, _) in enumerate(fingers):
        side, bar_y, bar = bar_of[i]
        if side == "top":
            rect(cell, POLY, g, y - R["poly_extension"], g + l, bar_y + R["bar"])
        else:
            rect(cell, POLY, g, bar_y, g + l, y + w + R["poly_extension"])

        # a dummy has source, drain and gate on its outer column
        if letter == "D":
            near, far = strips[k], strips[k + 1]
            outer = near if k < first else far
            rect(cell, M1, near.x0, y, far.x1, y + w)
            rect(cell, M1, outer.x0, min(outer.y0, bar.y0), outer.x1, max(outer.y1, bar.y1))
            rect(cell, M1, min(outer.x0, bar.x0), bar.y0, max(outer.x1, bar.x1), bar.y1)

    outline = Box(columns[0] - inset, y_low, columns[-1] + cont + inset, y_high)
    if kind == "p":
        rect(cell, PSD, outline.x0 - R["psd_over_x"], y_low - R["psd_over_y"],
             outline.x1 + R["psd_over_x"], y_high + R["psd_over_y"])
    return Device(activ, outline, strips, first, last, [tuple(pair) for pair in sides_of], pads)


def extend(cell, strips, y):
    for s in strips:
        rect(cell, M1, s.x0, min(s.y0, y), s.x1, max(s.y1, y))


def strap(cell, strips, y, width=0.6):
    """metal2 strap at height y with a Via1 on every strip"""
    for s in strips:
        cuts(cell, VIA1, rect(cell, M1, s.cx - R["strip"] / 2, y - LANDING, s.cx + R["strip"] / 2, y + LANDING))
    return rect(cell, M2, min(s.cx for s in strips) - 0.15, y - width / 2, max(s.cx for s in strips) + 0.15,
                y + width / 2)


def gate_strap(cell, pads, y, width=0.3):
    """metal1 stubs from the gate pads up to a metal2 strap at height y"""
    for p in pads:
        rect(cell, M1, p.x0, p.y0, p.x1, y + LANDING)
        cuts(cell, VIA1, Box(p.x0, y - LANDING, p.x1, y + LANDING), R["via_enclosure"])
    return rect(cell, M2, min(p.x0 for p in pads), y - width / 2, max(p.x1 for p in pads), y + width / 2)


def column_stack(cell, strip, top=3):
    """vias from a metal1 strip up to metal `top` along its length"""
    box = Box(strip.cx - PAD, strip.y0 + 0.1, strip.cx + PAD, strip.y1 - 0.1)
    via_stack(cell, 1, top, box)
    return box


# taps

def tap(cell, kind, box, held=""):
    """substrate (p) or well (n) tie over box, its contacts held back from the sides in held (l, b,
    r, t) where it abuts another tap"""
    inset = [R["ring_inset"] * (side in held) for side in "lbrt"]
    fill(cell, ACTIV, box)
    fill(cell, M1, box)
    cuts(cell, CONT, Box(box.x0 + inset[0], box.y0 + inset[1], box.x1 - inset[2], box.y1 - inset[3]),
         R["tap_cont_margin"], R["cont"], R["cont_space"])
    grow = R["tap_psd"] if kind == "p" else R["tap_nwell"]
    rect(cell, PSD if kind == "p" else NWELL, box.x0 - grow, box.y0 - grow, box.x1 + grow, box.y1 + grow)


def ring(cell, kind, inner, width=0.5):
    """guard ring of taps just outside inner"""
    o = Box(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y1 + width)
    tap(cell, kind, Box(o.x0, o.y0, o.x1, inner.y0))
    tap(cell, kind, Box(o.x0, inner.y1, o.x1, o.y1))
    tap(cell, kind, Box(o.x0, inner.y0, inner.x0, inner.y1), "bt")
    tap(cell, kind, Box(inner.x1, inner.y0, o.x1, inner.y1), "bt")
    return o


# resistors and capacitors

def resistor(cell, kind, width, length, x, y):
    """straight poly body from y to y + length, heads below and above; returns the heads' metal"""
    w, l = snap(width), snap(length)
    side, implant, block = R["res_implant_side"], R["res_implant"], R["res_block"]
    inset, cont = R["cont_in_poly"], R["cont"]
    rect(cell, POLY, x, y - R["res_head"], x + w, y + l + R["res_head"])
    for layer in (PSD, NSD) if kind == "rhigh" else (PSD,):
        rect(cell, layer, x - side, y - implant, x + w + side, y + l + implant)
    rect(cell, SALBLOCK, x - block, y, x + w + block, y + l)
    rect(cell, POLYRES, x, y, x + w, y + l)
    rect(cell, EXTBLOCK, x - side, y - implant, x + w + side, y)
    rect(cell, EXTBLOCK, x - block, y, x + w + block, y + l)
    rect(cell, EXTBLOCK, x - side, y + l, x + w + side, y + l + implant)
    heads = []
    for c0 in (y - R["res_cont_low"], y + l + R["res_cont_high"]):
        cuts(cell, CONT, Box(x + inset, c0, x + w - inset, c0 + cont), 0.0, cont, R["cont_space"])
        edge = R["res_head_metal"]
        heads.append(rect(cell, M1, x + edge, c0 - inset, x + w - edge, c0 + cont + inset))
    return heads


def mim(cell, width, length, x, y):
    """cap_cmim with its bottom plate on metal5 and the top plate on topmetal1; returns (top, bottom)"""
    w, l = snap(width), snap(length)
    size, pitch, margin = R["vmim"], R["vmim_pitch"], R["vmim_margin"]
    plate, inset = R["mim_plate"], R["mim_top_inset"]
    rect(cell, MIM, x, y, x + w, y + l)
    bottom = rect(cell, M5, x - plate, y - plate, x + w + plate, y + l + plate)
    top = rect(cell, TOPMETAL1, x + inset, y + inset, x + w - inset, y + l - inset)
    nx = int((w - 2 * margin - size) // pitch) + 1
    ny = int((l - 2 * margin - size) // pitch) + 1
    array(cell, VMIM, snap(x + (w - (nx - 1) * pitch - size) / 2), snap(y + (l - (ny - 1) * pitch - size) / 2),
          size, pitch, nx, ny)
    return top, bottom


def topvia(cell, box):
    """topmetal1 down to metal5 over box"""
    size, pitch = R["topvia"], R["topvia_pitch"]
    fill(cell, TOPMETAL1, box)
    fill(cell, M5, box)
    nx = max(1, int((box.x1 - box.x0 - pitch + size) // pitch))
    ny = max(1, int((box.y1 - box.y0 - pitch + size) // pitch))
    array(cell, TOPVIA1, snap(box.cx - (nx * size + (nx - 1) * (pitch - size)) / 2),
          snap(box.cy - (ny * size + (ny - 1) * (pitch - size)) / 2), size, pitch, nx, ny)
