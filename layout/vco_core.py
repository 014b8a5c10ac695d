import sys

import gdstk

from band_dac import draw_band_dac
from core_bias import draw_core_bias
from devices import (M1, M2, M3, M4, M5, TOPMETAL1, Box, hline, label, metal, mim, pad, rect, resistor, topvia, via,
                     via_stack, vline)
from opamp import draw_opamp
from vco_cell import draw_vco_cell

CELL_GAP = 2.0
TRACK, TRACK_PITCH = 0.8, 1.6
COLUMN, COLUMN_PITCH = 0.8, 1.5
BIAS_TOP = -7.0

# metal4 tracks above the row from CHANNEL_GAP over its top, ring tracks between two shields
CHANNEL_GAP = 1.2
CHANNEL = ["shield_low", "o1p", "o1n", "o2p", "o2n", "o3p", "o3n", "shield_high", "v_low", "replica"]

# metal4 tracks between the row and the bias blocks, two nets sharing a track at its two ends
UNDER = {"vbf": -0.6, "vbn": -2.0, "v_low": -3.5, "hold": -3.5, "vbp": -5.0, "isum": -5.0}

# metal3 columns right of the row
COLUMNS = ["vbp", "vbf", "vbn", "replica", "v_low", "vdd", "vss"]

# ring nets on each stage's pins, auxiliary inputs crossed from the stage two back
STAGES = [
    {"inp": "o3p", "inn": "o3n", "auxp": "o2n", "auxn": "o2p", "outp": "o1p", "outn": "o1n"},
    {"inp": "o1p", "inn": "o1n", "auxp": "o3n", "auxn": "o3p", "outp": "o2p", "outn": "o2n"},
    {"inp": "o2p", "inn": "o2n", "auxp": "o1n", "auxn": "o1p", "outp": "o3p", "outn": "o3n"},
]
REPLICA = {"inp": "v_low", "inn": "v_low", "auxp": "v_low", "auxn": "v_low", "outp": "replica", "outn": "replica"}


def draw_vco_core(lib):
    top = lib.new_cell("vco_core")

    def place(cell, pins, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        return {name: box.moved(x, y) for name, (_, box) in pins.items()}

    def join(lower, x, y, size=0.5):
        pad(top, x, y, lower, lower + 1, size, size)

    def onto(box, y):
        """a metal3 pin down onto the metal4 track at y"""
        via(top, 3, Box(box.x0, y - TRACK / 2, box.x1, y + TRACK / 2))

    def riser(pin, y, x0, x1):
        """a pin up on metal3 to its metal4 track, which runs from x0 to x1"""
        hline(top, 4, x0, x1, y, TRACK / 2)
        vline(top, 3, pin.cx, pin.y0, y + TRACK / 2, (pin.x1 - pin.x0) / 2)
        via(top, 3, Box(pin.x0 - 0.05, y - TRACK / 2, pin.x1 + 0.05, y + TRACK / 2))

    def drop(pin, name):
        """a pin out to its right and down to the bottom edge on metal3"""
        x = pin.x1 + 1.0
        rect(top, M3, pin.x0, pin.y0, x + 0.2, pin.y1)
        vline(top, 3, x, core_bottom + 2.5, pin.y1)
        label(top, 3, Box(x - 0.2, core_bottom + 2.5, x + 0.2, core_bottom + 3.5), name)

    # row: replica, three ring stages, replica, with rails and bias buses across the gaps
    stage, stage_pins = draw_vco_cell(lib)
    (sx0, sy0), (sx1, sy1) = stage.bounding_box()
    width, height = sx1 - sx0, sy1 - sy0
    row = [place(stage, stage_pins, k * (width + CELL_GAP), 0.0) for k in range(5)]
    row_right = 5 * width + 4 * CELL_GAP
    for k in range(4):
        x0, x1 = (k + 1) * width + k * CELL_GAP, (k + 1) * (width + CELL_GAP)
        for level, net in [(1, "vss"), (1, "vdd"), (2, "vss"), (2, "vdd"), (4, "vbn"), (4, "vbf"), (4, "vbp")]:
            metal(top, level, x0, row[0][net].y0, x1, row[0][net].y1)

    # tracks and columns
    columns = {net: row_right + 2.0 + k * COLUMN_PITCH for k, net in enumerate(COLUMNS)}
    core_right = columns["vss"] + 2.0
    tracks = {net: height + CHANNEL_GAP + k * TRACK_PITCH for k, net in enumerate(CHANNEL)}
    core_top = tracks["replica"] + 2.0

    # ring channel, every stage pin rising through all of it
    ring_pins = [row[k][name] for k in (1, 2, 3) for name in STAGES[0]]
    x_left = min(box.x0 for box in ring_pins) - 1.5
    x_right = max(box.x1 for box in ring_pins) + 1.0
    for net in CHANNEL[:-2]:
        hline(top, 4, x_left, x_right, tracks[net], TRACK / 2)
    for net in ("shield_low", "shield_high"):
        vline(top, 3, x_left + 0.4, height - 1.6, tracks[net] + 0.4, COLUMN / 2)
        join(3, x_left + 0.4, tracks[net])
    join(2, x_left + 0.4, height - 1.0)
    for k in (1, 2, 3):
        for pin, net in STAGES[k - 1].items():
            box = row[k][pin]
            rect(top, M3, box.x0, box.y0, box.x1, core_top)
            onto(box, tracks[net])
            if pin.startswith("out"):
                label(top, 3, Box(box.x0, core_top - 1.0, box.x1, core_top), net)

    # replica inputs and outputs
    for k in (0, 4):
        for pin, net in REPLICA.items():
            box = row[k][pin]
            rect(top, M3, box.x0, box.y0, box.x1, tracks[net] + TRACK / 2)
            onto(box, tracks[net])
    x_first = row[0]["inp"].x0 - 1.0
    for net in ("v_low", "replica"):
        hline(top, 4, x_first, columns[net] + COLUMN / 2, tracks[net], TRACK / 2)
    label(top, 4, Box(x_first, tracks["replica"] - TRACK / 2, x_first + 2.0, tracks["replica"] + TRACK / 2),
          "replica")
    x = columns["v_low"]
    vline(top, 3, x, UNDER["v_low"] - TRACK / 2, tracks["v_low"] + TRACK / 2, COLUMN / 2)
    join(3, x, tracks["v_low"])
    join(3, x, UNDER["v_low"])

    # bias blocks under the row, tops on one line
    def below(draw, x):
        cell, pins = draw(lib)
        return place(cell, pins, x, BIAS_TOP - cell.bounding_box()[1][1])

    d = below(draw_band_dac, 0.0)
    b = below(draw_core_bias, d["vbn_ref"].x1 + 4.0)
    a = below(draw_opamp, b["vctrl"].x1 + 4.0)
    core_bottom = min(b["vss"].y0, d["vss"].y0, a["vss"].y0) - 4.0

    # supplies: bias tops joined in metal2, bottom rail, risers in the column
    vdd_rail = rect(top, M2, b["vdd"].x0, b["vdd"].y0, columns["vdd"] + COLUMN / 2, b["vdd"].y1)
    rect(top, M2, a["vdd"].x0, vdd_rail.y0, a["vdd"].x1, vdd_rail.y1)
    vss_rail = Box(0.0, core_bottom, core_right, core_bottom + 2.0)
    for level in (1, 2):
        metal(top, level, *vss_rail.corners())
    for rail in (d["vss"], a["vss"]):
        for x in (rail.x0 + 0.6, rail.x1 - 0.6):
            vline(top, 3, x, vss_rail.y0, rail.y1, COLUMN / 2)
            join(2, x, rail.cy, 0.4)
            join(2, x, vss_rail.cy)
    rect(top, M2, b["vss"].x0, vss_rail.y1 - 0.1, b["vss"].x1, b["vss"].y1)
    for net, y_end, size in (("vdd", vdd_rail.cy, 0.4), ("vss", vss_rail.cy, 0.5)):
        x, rail = columns[net], row[0][net]
        for level in (1, 2):
            metal(top, level, row_right, rail.y0, x + COLUMN / 2, rail.y1)
        vline(top, 3, x, min(y_end, rail.cy) - 0.4, max(y_end, rail.cy) + 0.4, COLUMN / 2)
        join(2, x, rail.cy)
        join(2, x, y_end, size)
    rail = row[0]["vdd"]
    label(top, 2, Box(rail.x0, rail.y0, rail.x0 + 4.0, rail.y1), "vdd")
    label(top, 2, Box(vss_rail.x0, vss_rail.y0, vss_rail.x0 + 4.0, vss_rail.y1), "vss")

    # bias buses out of the row into the column and down to the blocks
    for net in ("vbp", "vbn", "vbf"):
        y, bus, x = UNDER[net], row[0][net], columns[net]
        rect(top, M4, row_right, bus.y0, x + COLUMN / 2, bus.y1)
        vline(top, 3, x, y - TRACK / 2, bus.y1, COLUMN / 2)
        join(3, x, bus.cy)
        join(3, x, y)
        label(top, 3, Box(x - COLUMN / 2, y + 2.0, x + COLUMN / 2, y + 3.0), net)
    for net in ("vbn", "vbf"):
        riser(b[net], UNDER[net], b[net].cx - 0.25, columns[net] + COLUMN / 2)

    # op-amp output onto vbp, and the zero resistor to the capacitor
    out = a["out"]
    riser(out, UNDER["vbp"], out.cx - 0.25, columns["vbp"] + COLUMN / 2)
    x_res = a["vdd"].x1 + 4.0
    lower, upper = resistor(top, "rppd", 1.0, 8.0, x_res, BIAS_TOP - 12.0)
    via_stack(top, 1, 3, Box(upper.x0, upper.y0, upper.x1, upper.y0 + 0.5))
    vline(top, 3, upper.cx, upper.y0, UNDER["vbp"] + TRACK / 2, 0.25)
    join(3, upper.cx, UNDER["vbp"])
    cap_top, cap_bottom = mim(top, 27.0, 27.0, x_res + 8.0, BIAS_TOP - 2.0 - 27.0 - 0.6)
    zero_pad = Box(lower.cx - 1.0, lower.y0 - 4.0, lower.cx + 1.0, lower.y0 - 2.0)
    rect(top, M1, lower.x0, zero_pad.y1 - 0.1, lower.x1, lower.y1)
    via_stack(top, 1, 5, zero_pad)
    topvia(top, Box(zero_pad.x0 - 0.2, zero_pad.y0 - 0.2, zero_pad.x1 + 0.2, zero_pad.y1 + 0.2))
    rect(top, TOPMETAL1, zero_pad.x0 - 0.2, zero_pad.y0 - 0.2, cap_top.x0 + 2.0, zero_pad.y0 + 1.64)

    # capacitor's bottom plate to vdd
    tab = rect(top, M5, cap_bottom.x1 - 4.0, cap_bottom.y1, cap_bottom.x1 - 2.0, vdd_rail.y1)
    via_stack(top, 2, 5, Box(tab.x0, vdd_rail.y0, tab.x1, vdd_rail.y1))

    # v_low into the op-amp, sense out of it
    inn, inp = a["inn"], a["inp"]
    x_low, x_sense, y = inn.x0 - 1.0, inn.x0 - 1.8, UNDER["v_low"]
    hline(top, 4, x_low - 0.2, columns["v_low"] + COLUMN / 2, y, TRACK / 2)
    vline(top, 3, x_low, inn.y0, y + TRACK / 2)
    join(3, x_low, y, 0.4)
    rect(top, M3, x_low - 0.2, inn.y0, inn.x1, inn.y1)
    label(top, 4, Box(columns["v_low"] - 2.5, y - TRACK / 2, columns["v_low"] - 0.5, y + TRACK / 2), "v_low")
    via(top, 3, inp)
    rect(top, M4, x_sense - 0.2, inp.y0, inp.x1, inp.y1)
    via(top, 3, Box(x_sense - 0.2, inp.y0, x_sense + 0.2, inp.y1))
    vline(top, 3, x_sense, core_bottom + 2.5, inp.y1)
    label(top, 3, Box(x_sense - 0.2, core_bottom + 2.5, x_sense + 0.2, core_bottom + 3.5), "sense")

    # nbias and vctrl down to the bottom edge
    drop(a["nbias"], "nbias")
    drop(b["vctrl"], "vctrl")

    # band dac: codes on the left edge, isum into the mirror, vbn_ref down
    for bit in range(6):
        label(top, 3, d["b%d" % bit], "b%d" % bit)
    isum_dac, isum_bias, y = d["isum"], b["isum"], UNDER["isum"]
    x_isum = b["vss"].x0 - 1.5
    hline(top, 4, isum_dac.cx - 0.25, x_isum + 0.25, y, TRACK / 2)
    for x, bottom in ((isum_dac.cx, isum_dac.y0), (x_isum, isum_bias.y0)):
        vline(top, 3, x, bottom, y + TRACK / 2, 0.25)
        join(3, x, y)
    rect(top, M3, x_isum - 0.25, isum_bias.y0, isum_bias.x1, isum_bias.y1)
    drop(d["vbn_ref"], "vbn_ref")

    # hold to the left edge
    hold = b["hold"]
    riser(hold, UNDER["hold"], 0.0, hold.cx + 0.25)
    label(top, 4, Box(0.0, UNDER["hold"] - TRACK / 2, 2.0, UNDER["hold"] + TRACK / 2), "hold")
    return top


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_vco_core(lib)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = top.bounding_box()
    print("vco_core %.2f x %.2f um" % (x1 - x0, y1 - y0))
