#!/usr/bin/env python3
"""Draws the adaptive-bias core of hutch-vreg: beta multiplier, limit array and the bias resistor."""

import math
import sys

import gdstk

from common import (METAL1, NWELL, ROW_GAP, VIA1, drop, main, place_row, place_tap, rectangle, shapes, straps,
                    terminals, track, turned, via)

STRAP_PITCH = 0.8
LIMIT_SPACE = 0.42

# strap order in the channel, left to right
NETS = ["rs", "vss", "vin", "pb", "nbias", "start", "vcap", "vstack", "sense", "nboost"]
PORTS = ["vin", "vss", "sense", "nbias", "nboost"]

UNITS = {
    "core": ("nmos", {"w": "1u", "l": "2u", "ng": 1}),
    "unit": ("nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    "mirror": ("pmos", {"w": "2u", "l": "2u", "ng": 1}),
    "pullup": ("pmos", {"w": "0.15u", "l": "60u", "ng": 1}),
    "resistor": ("rppd", {"w": "0.5u", "l": "30u", "b": 0}),
}
SEGMENTS = 5
SEGMENT_PITCH = 1.4


def draw(kit):
    cell = gdstk.Cell("adaptive_bias")
    units = kit.devices(UNITS)
    core, unit, mirror, pullup = units["core"], units["unit"], units["mirror"], units["pullup"]
    channel = {net: [0.3 + STRAP_PITCH * index, []] for index, net in enumerate(NETS)}
    x = 0.3 + STRAP_PITCH * len(NETS) + 1.0

    # limit array, references in the centre column
    limit = (unit, "nboost", "vcap", "sense")
    dummy = (unit, "vss", "vss", "vss")
    half = [limit] * 15
    limit_rows = [
        [dummy] * 33,
        [dummy] + half + [(unit, "vstack", "vcap", "vcap")] + half + [dummy],
        [dummy] + half + [(unit, "vss", "vstack", "vstack")] + half + [dummy],
        [dummy] * 33,
    ]

    # core and mirror rows, common centroid
    core_a = (core, "vss", "nbias", "nbias")
    core_b = (core, "rs", "nbias", "pb")
    core_dummy = (core, "vss", "vss", "vss")
    kick = (unit, "vss", "start", None)
    core_row = [core_dummy, core_b, core_b, core_a, core_b, core_b, core_dummy, 2.0,
                (core, "vss", "nbias", "start"), kick]
    diode = (mirror, "vin", "pb", "pb")
    output = (mirror, "vin", "pb", "nbias")
    cap = (mirror, "vin", "pb", "vcap")
    mirror_dummy = (mirror, "vin", "vin", "vin")
    mirror_row = [mirror_dummy, diode, output, cap, cap, output, diode, mirror_dummy]

    # taps sized to the rows
    limit_length = 33 * (terminals(unit)["width"] + LIMIT_SPACE) - LIMIT_SPACE
    pullup_length = terminals(pullup)["width"]
    taps = kit.devices({
        "ptap": ("ptap1", {"w": f"{limit_length:.2f}u", "l": "1u"}),
        "ntap": ("ntap1", {"w": f"{pullup_length:.2f}u", "l": "1u"}),
    })

    base = place_tap(cell, channel, taps["ptap"], "vss", x, 0.0, 0.03)
    for slots in limit_rows:
        base = place_row(cell, channel, slots, x, base, LIMIT_SPACE)[0]
    base = place_tap(cell, channel, taps["ptap"], "vss", x, base, 0.03)
    base, placed, core_tracks, _ = place_row(cell, channel, core_row, x, base, 0.52)

    # start-up kick to pb
    drop(cell, *placed[-1]["right"], core_tracks["pb"])

    base, _, _, mirror_y = place_row(cell, channel, mirror_row, x, base, 0.3)
    base = place_row(cell, channel, [(pullup, "vin", "vss", "start")], x, base, 0.0)[0]
    base = place_tap(cell, channel, taps["ntap"], "vin", x, base + 0.1, 0.24)
    rectangle(cell, NWELL, x - 0.31, mirror_y - 0.31, x + pullup_length + 0.31, base - ROW_GAP)

    # bias resistor, folded in series segments above the well
    resistor = units["resistor"]
    heads = sorted(turned(b) for b in {tuple(round(v, 3) for corner in b for v in corner)
                                       for b in shapes(resistor, METAL1)})
    length = -heads[0][0]
    y = base + 2.0
    for index in range(SEGMENTS):
        origin = (x + length, y + SEGMENT_PITCH * index)
        cell.add(gdstk.Reference(resistor, origin, rotation=math.pi / 2))
        if index + 1 < SEGMENTS:
            head = heads[1] if index % 2 == 0 else heads[0]
            rectangle(cell, METAL1, origin[0] + head[0], origin[1] + head[1],
                      origin[0] + head[2], origin[1] + head[3] + SEGMENT_PITCH)
    for index, head, net in ((0, heads[0], "rs"), (SEGMENTS - 1, heads[SEGMENTS % 2], "vss")):
        head_x = x + length + (head[0] + head[2]) / 2
        head_y = y + SEGMENT_PITCH * index + (head[1] + head[3]) / 2
        via(cell, VIA1, head_x, head_y)
        track(cell, channel, net, head_x + 0.15, head_y)

    straps(cell, channel, PORTS)
    return cell


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
