#!/usr/bin/env python3
"""Writes the sensitivity tables of the noise_sense test into this folder.

Each line's frequency follows f0 + b x + c x^2 for a step x of +h, 0 or -h, in the slots of
benches/noise_sense.sp, and clk_out is a square wave whose rising edges cross vdd/2 exactly
1/f apart.
"""

from pathlib import Path

VDD = 1.2
SLOT = 10e-9
SLOTS = 14
STEP = 2e-3
F0 = 800e6
LINES = [(0.5e9, -5e11), (-6e9, 5e11), (-0.6e9, 0.0)]   # b in Hz/V and c in Hz/V^2 of vbn, vbp, vbf
EDGE = 5e-12


def frequency(slot):
    if slot == 0 or slot % 2 == 1 or slot >= SLOTS - 1:
        return F0
    line = (slot - 2) // 4
    x = STEP if (slot - 2) % 4 == 0 else -STEP
    b, c = LINES[line]
    return F0 + b * x + c * x * x


def rows():
    out = [(0.0, 0.0)]
    time = 1e-9
    while time < SLOTS * SLOT + 2e-9:
        period = 1.0 / frequency(int(time // SLOT))
        out += [(time - EDGE, 0.0), (time + EDGE, VDD)]
        fall = time + 0.5 * period
        out += [(fall - EDGE, VDD), (fall + EDGE, 0.0)]
        time += period
    return out


def write(name, lines):
    Path(__file__).with_name(name).write_text("".join(line + "\n" for line in lines))


def main():
    table = [f"{time:.15g} {value:.15g}" for time, value in rows()]
    write("sense_quadratic.txt", ["time v(clk_out)"] + table)
    garbled = list(table)
    garbled[len(garbled) // 2] = garbled[len(garbled) // 2].split()[0] + " 1.2.0"
    write("sense_garbled.txt", ["time v(clk_out)"] + garbled)
    short = [row for row in table if float(row.split()[0]) < 100e-9]
    write("sense_short.txt", ["time v(clk_out)"] + short)
    write("sense_no_clock.txt", ["time v(vbn)"] + table)


if __name__ == "__main__":
    main()
