import sys

import gdstk

from band_dac import draw_band_dac
from core_bias import draw_core_bias
from devices import M1, M2, M3, M4, M5, METALS, TOPMETAL1, Box, label, mim, rect, resistor, topvia, via, via_stack
from opamp import draw_opamp
from vco_cell import draw_vco_cell

CELL_GAP = 2.0
TRACK = 0.8
TRACK_PITCH = 1.6
COLUMN = 0.8
COLUMN_PITCH = 1.5
BIAS_TOP = -7.0

# metal4 tracks between the row and the bias blocks, two nets sharing a track at its two ends
UNDER = {"vbf": -0.6, "vbn": -2.0, "v_low": -3.5, "hold": -3.5, "vbp": -5.0, "isum": -5.0}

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
    return rect(top, METALS[metal - 1], x0, y - width / 2, x1, y + width / 2)


def vbar(top, metal, x, y0, y1, width=COLUMN):
    return rect(top, METALS[metal - 1], x - width / 2, y0, x + width / 2, y1)


def join(top, lower, x, y, size=0.5):
    """vias from metal `lower` to the one above, centred on (x, y)"""
    via(top, lower, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def riser(top, pin, y_track, x0, x1):
    """a pin up on metal3 to its metal4 track, which runs from x0 to x1"""
    hbar(top, 4, y_track, x0, x1)
    vbar(top, 3, pin.cx, pin.y0, y_track + TRACK / 2, pin.x1 - pin.x0)
    via(top, 3, Box(pin.x0 - 0.05, y_track - TRACK / 2, pin.x1 + 0.05, y_track + TRACK / 2))


def drop(top, pin, name, core_bottom):
    """a pin out to its right and down to the bottom edge on metal3"""
    x = pin.x1 + 1.0
    rect(top, M3, pin.x0, pin.y0, x + 0.2, pin.y1)
    vbar(top, 3, x, core_bottom + 2.5, pin.y1, 0.4)
    label(top, 3, Box(x - 0.2, core_bottom + 2.5, x + 0.2, core_bottom + 3.5), name)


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
        hbar(top, 4, y_net, x_first, columns[net] + COLUMN / 2)
    label(top, 4, Box(x_first, y_replica - TRACK / 2, x_first + 2.0, y_replica + TRACK / 2), "replica")
    x_col = columns["v_low"]
    vbar(top, 3, x_col, UNDER["v_low"] - TRACK / 2, y_low + TRACK / 2)
    join(top, 3, x_col, y_low)
    join(top, 3, x_col, UNDER["v_low"])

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
    rail = row[0]["vdd"][1]
    label(top, 2, Box(rail.x0, rail.y0, rail.x0 + 4.0, rail.y1), "vdd")
    label(top, 2, Box(vss_rail.x0, vss_rail.y0, vss_rail.x0 + 4.0, vss_rail.y1), "vss")

    # bias buses out of the row into the column and down to the blocks
    for net in ("vbp", "vbn", "vbf"):
        y_track = UNDER[net]
        bus = row[0][net][1]
        x = columns[net]
        rect(top, M4, row_right, bus.y0, x + COLUMN / 2, bus.y1)
        vbar(top, 3, x, y_track - TRACK / 2, bus.y1)
        join(top, 3, x, bus.cy)
        join(top, 3, x, y_track)
        label(top, 3, Box(x - COLUMN / 2, y_track + 2.0, x + COLUMN / 2, y_track + 3.0), net)
    for net in ("vbn", "vbf"):
        pin = b[net][1]
        riser(top, pin, UNDER[net], pin.cx - 0.25, columns[net] + COLUMN / 2)

    # op-amp output onto vbp, and the zero resistor to the capacitor
    out = a["out"][1]
    riser(top, out, UNDER["vbp"], out.cx - 0.25, columns["vbp"] + COLUMN / 2)
    x_res = a["vdd"][1].x1 + 4.0
    heads = resistor(top, "rppd", 1.0, 8.0, x_res, BIAS_TOP - 12.0)
    upper, lower = heads[1], heads[0]
    x_riser = upper.cx
    via_stack(top, 1, 3, Box(upper.x0, upper.y0, upper.x1, upper.y0 + 0.5))
    vbar(top, 3, x_riser, upper.y0, UNDER["vbp"] + TRACK / 2, 0.5)
    join(top, 3, x_riser, UNDER["vbp"])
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
    hbar(top, 4, UNDER["v_low"], x_low - 0.2, columns["v_low"] + COLUMN / 2)
    vbar(top, 3, x_low, inn.y0, UNDER["v_low"] + TRACK / 2, 0.4)
    join(top, 3, x_low, UNDER["v_low"], 0.4)
    rect(top, M3, x_low - 0.2, inn.y0, inn.x1, inn.y1)
    x_sense = inn.x0 - 1.8
    via(top, 3, Box(inp.x0, inp.y0, inp.x1, inp.y1))
    rect(top, M4, x_sense - 0.2, inp.y0, inp.x1, inp.y1)
    via(top, 3, Box(x_sense - 0.2, inp.y0, x_sense + 0.2, inp.y1))
    vbar(top, 3, x_sense, core_bottom + 2.5, inp.y1, 0.4)
    label(top, 3, Box(x_sense - 0.2, core_bottom + 2.5, x_sense + 0.2, core_bottom + 3.5), "sense")
    y_track = UNDER["v_low"]
    x = columns["v_low"]
    label(top, 4, Box(x - 2.5, y_track - TRACK / 2, x - 0.5, y_track + TRACK / 2), "v_low")

    # nbias and vctrl down to the bottom edge
    drop(top, a["nbias"][1], "nbias", core_bottom)
    drop(top, b["vctrl"][1], "vctrl", core_bottom)

    # band dac: codes on the left edge, isum into the mirror, vbn_ref down
    for bit in range(6):
        label(top, 3, d["b%d" % bit][1], "b%d" % bit)
    isum_dac, isum_bias = d["isum"][1], b["isum"][1]
    x_isum = b["vss"][1].x0 - 1.5
    hbar(top, 4, UNDER["isum"], isum_dac.cx - 0.25, x_isum + 0.25)
    vbar(top, 3, isum_dac.cx, isum_dac.y0, UNDER["isum"] + TRACK / 2, 0.5)
    join(top, 3, isum_dac.cx, UNDER["isum"])
    vbar(top, 3, x_isum, isum_bias.y0, UNDER["isum"] + TRACK / 2, 0.5)
    join(top, 3, x_isum, UNDER["isum"])
    rect(top, M3, x_isum - 0.25, isum_bias.y0, isum_bias.x1, isum_bias.y1)
    drop(top, d["vbn_ref"][1], "vbn_ref", core_bottom)

    # hold to the left edge
    hold = b["hold"][1]
    riser(top, hold, UNDER["hold"], 0.0, hold.cx + 0.25)
    label(top, 4, Box(0.0, UNDER["hold"] - TRACK / 2, 2.0, UNDER["hold"] + TRACK / 2), "hold")
    return top


if __name__ == "__main__":
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = draw_vco_core(lib)
    lib.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = top.bounding_box()
    print("vco_core %.2f x %.2f um" % (x1 - x0, y1 - y0))
