#!/usr/bin/env python3
"""Draws the supply monitor of hutch-vreg: the divider array under the ramp capacitor, and the comparator,
output stages and ramp mirrors in rows above it."""

import math
import sys

import gdstk

from common import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, ROW_GAP, TOPMETAL1, VIA1, VIA2, main, place_row,
                    place_tap, rectangle, shapes, straps, terminals, track, turned, via)

STRAP_PITCH = 0.8
NMOS_SPACE = 0.5
# pmos units stand closer to merge their pSD
PMOS_SPACE = 0.3
GROUP_GAP = 1.0
TAP_GAP = 0.6

# strap order in the channel, left to right, with vin far enough in for the top plate's tab
NETS = ["vss", "tap", "bottom10", "vin", "vref", "nbias", "common", "sense", "good", "ready_n", "ready",
        "ramp", "ramp_drain", "feed", "nboost"]
PORTS = ["vin", "vss", "vref", "nbias", "nboost", "ready"]

# the tracks run the row's length, and good took 20 fF from a sense or ready_n track beside it. its
# miller coupling to ready_n delayed ready and added 3 mV to the start-up fall, so good runs nearest
# the row with a supply track beside it
QUIET_GOOD = ["good", "vss", "vin", "sense", "common", "ramp"]

DEVICES = {
    "monitor_segment": ("rppd", {"w": "0.5u", "l": "47.5u", "b": 0}),
    "monitor_pair": ("nmos", {"w": "2u", "l": "1u", "ng": 1}),
    "monitor_tail": ("nmos", {"w": "1u", "l": "2u", "ng": 1}),
    "monitor_ramp_n": ("nmos", {"w": "1u", "l": "0.5u", "ng": 1}),
    "monitor_switch": ("nmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "monitor_logic_n": ("nmos", {"w": "1u", "l": "0.13u", "ng": 1}),
    "monitor_load": ("pmos", {"w": "2u", "l": "1u", "ng": 1}),
    "monitor_logic_p": ("pmos", {"w": "2u", "l": "0.13u", "ng": 1}),
    "monitor_ramp_p": ("pmos", {"w": "2u", "l": "0.5u", "ng": 1}),
    "monitor_bleed": ("pmos", {"w": "0.15u", "l": "4u", "ng": 1}),
    "monitor_pullup": ("pmos", {"w": "0.15u", "l": "40u", "ng": 1}),
    "monitor_plate": ("cmim", {"w": "57.7u", "l": "57.7u"}),
    "monitor_ramp_via": ("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}),
    "monitor_vin_via": ("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                      "vt1_columns": 1, "vt1_rows": 1}),
}

# divider units along the array from the bottom, as the nets of their first and last segments
# the two top units and the two that the hysteresis switch shorts are centred, so that a gradient along
# the array moves neither threshold
DIVIDER = [("tap", "bottom1"), ("bottom1", "bottom2"), ("bottom2", "bottom3"), ("bottom3", "bottom4"),
           ("bottom4", "bottom5"), ("vss", "bottom11"), ("vin", "top"), ("top", "tap"),
           ("bottom11", "bottom10"), ("bottom10", "bottom9"), ("bottom9", "bottom8"), ("bottom8", "bottom7"),
           ("bottom7", "bottom6"), ("bottom6", "bottom5")]
# an even count of segments brings both ends of every unit to the left of the array
SEGMENTS = 4
# neighbours share their SalBlock and pSD
SEGMENT_PITCH = 0.85
JUMP_PITCH = 1.0
JUMPS = 3


def array_rows():
    """(left net, right net) of every row of the array, the dummies first and last."""
    rows = [("vss", "vss")]
    for segment in range(len(DIVIDER) * SEGMENTS):
        unit, part = divmod(segment, SEGMENTS)
        first = DIVIDER[unit][0] if part == 0 else f"inner{unit}_{part}"
        last = DIVIDER[unit][1] if part == SEGMENTS - 1 else f"inner{unit}_{part + 1}"
        # even segments run left to right
        rows.append((first, last) if segment % 2 == 0 else (last, first))
    rows.append(("vss", "vss"))
    return rows


def row_end(slots, x, space):
    for slot in slots:
        x += slot if isinstance(slot, float) else terminals(slot[0])["width"] + space
    return x - space + 0.3


def mirror_row(unit, diode, output, dummy, count):
    """A 1:count mirror, the diode in the middle and the outputs around it, flipped in turn."""
    supply, gate, drain = output
    half = [(unit, supply, gate, drain) if index % 2 == 0 else (unit, drain, gate, supply)
            for index in range(count // 2)]
    return [(unit, *dummy)] + half + [(unit, *diode)] + half + [(unit, *dummy)]


def snap(value):
    return round(value / 0.005) * 0.005


def draw(kit):
    cell = gdstk.Cell("supply_monitor")
    devices = kit.devices(DEVICES)
    channel = {net: [0.3 + STRAP_PITCH * index, []] for index, net in enumerate(NETS)}
    channel_end = channel[NETS[-1]][0] + 0.2
    rows_x = channel_end + 1.0

    # nmos units
    pair, tail, ramp_n = devices["monitor_pair"], devices["monitor_tail"], devices["monitor_ramp_n"]
    nmos_row = [
        (pair, "vss", "vss", "vss"), (pair, "common", "tap", "sense"), (pair, "common", "vref", "good"),
        (pair, "good", "vref", "common"), (pair, "sense", "tap", "common"), (pair, "vss", "vss", "vss"),
        GROUP_GAP,
        (tail, "vss", "nbias", "common"), (tail, "ready_n", "nbias", "vss"),
        GROUP_GAP,
        *mirror_row(ramp_n, ("vss", "ramp", "ramp"), ("vss", "ramp", "ramp_drain"), ("vss", "vss", "vss"), 8),
        GROUP_GAP,
        (devices["monitor_switch"], "ramp_drain", "ready", "feed"),
        (devices["monitor_logic_n"], "bottom10", "ready_n", "vss"),
        (devices["monitor_logic_n"], "vss", "ready_n", "ready"),
    ]

    # pmos units
    load, logic_p, ramp_p = devices["monitor_load"], devices["monitor_logic_p"], devices["monitor_ramp_p"]
    pmos_row = [
        (load, "vin", "vin", "vin"), (load, "vin", "sense", "sense"), (load, "vin", "sense", "good"),
        (load, "vin", "vin", "vin"),
        GROUP_GAP,
        (logic_p, "vin", "good", "ready_n"), (logic_p, "ready_n", "good", "vin"),
        (logic_p, "vin", "good", "ready_n"), (logic_p, "ready_n", "good", "vin"),
        (logic_p, "vin", "ready_n", "ready"),
        GROUP_GAP,
        *mirror_row(ramp_p, ("vin", "feed", "feed"), ("vin", "feed", "nboost"), ("vin", "vin", "vin"), 8),
    ]
    pullup_row = [
        (devices["monitor_pullup"], "vin", "vss", "ready_n"),
        GROUP_GAP,
        (devices["monitor_bleed"], "vin", "vss", "feed"),
    ]

    # divider array geometry, the left head of every row at array_x
    segment = devices["monitor_segment"]
    heads = sorted(turned(b) for b in {tuple(round(v, 3) for corner in b for v in corner)
                                       for b in shapes(segment, METAL1)})
    length = -heads[0][0]
    body = turned(tuple(v for corner in segment.bounding_box() for v in corner))
    array_x = rows_x + JUMPS * JUMP_PITCH
    rows = array_rows()

    # taps as wide as the widest row
    widest = max([array_x + length + body[2]] + [row_end(slots, rows_x, space) for slots, space in (
        (nmos_row, NMOS_SPACE), (pmos_row, PMOS_SPACE), (pullup_row, PMOS_SPACE))])
    tap_length = widest + 0.5 - rows_x
    taps = kit.devices({
        "monitor_ptap": ("ptap1", {"w": f"{tap_length:.2f}u", "l": "1u"}),
        "monitor_ntap": ("ntap1", {"w": f"{tap_length:.2f}u", "l": "1u"}),
    })

    # divider array between two substrate taps, one segment a row
    bottom_tap_y = 0.03
    base = place_tap(cell, channel, taps["monitor_ptap"], "vss", rows_x, 0.0, bottom_tap_y)
    array_y = base + TAP_GAP - body[1]
    row_y = [array_y + SEGMENT_PITCH * index for index in range(len(rows))]
    for y in row_y:
        cell.add(gdstk.Reference(segment, (array_x + length, y), rotation=math.pi / 2))
    top_tap_y = row_y[-1] + body[3] + TAP_GAP
    base = place_tap(cell, channel, taps["monitor_ptap"], "vss", rows_x, top_tap_y - 0.03, 0.03)

    def head(row, side):
        box = heads[side]
        return (array_x + length + (box[0] + box[2]) / 2, row_y[row] + (box[1] + box[3]) / 2)

    def head_metal(row, side, y_to):
        box = heads[side]
        y0, y1 = row_y[row] + box[1], row_y[row] + box[3]
        rectangle(cell, METAL1, array_x + length + box[0], min(y0, y_to), array_x + length + box[2], max(y1, y_to))

    # links between neighbours with the same net on the same side
    for row in range(len(rows) - 1):
        for side in (0, 1):
            if rows[row][side] == rows[row + 1][side]:
                head_metal(row, side, row_y[row + 1] + heads[side][3])

    # dummies, both heads on the taps
    for side in (0, 1):
        head_metal(0, side, bottom_tap_y + 0.5)
        head_metal(len(rows) - 1, side, top_tap_y + 0.5)

    # pieces of each net along the left heads, neighbours already linked
    pieces = {}
    for row, (net, _) in enumerate(rows):
        if net in pieces and pieces[net][-1][-1] == row - 1:
            pieces[net][-1].append(row)
        else:
            pieces.setdefault(net, []).append([row])

    # a net that leaves the array runs to its strap, and the pieces of one net join on metal3 beside the array
    jumps = 0
    for net in ("tap", "bottom10", "vin", "bottom5", "bottom11", "vss"):
        ends = [head(piece[0], 0) for piece in pieces[net] if 0 < piece[0] < len(rows) - 1]
        for x, y in ends:
            via(cell, VIA1, x, y)
        if len(ends) > 1:
            jumps += 1
            jump_x = array_x - JUMP_PITCH * jumps
            for x, y in ends:
                rectangle(cell, METAL2, jump_x - 0.15, y - 0.15, x + 0.15, y + 0.15)
                via(cell, VIA2, jump_x, y)
            ys = [y for _, y in ends]
            rectangle(cell, METAL3, jump_x - 0.15, min(ys) - 0.15, jump_x + 0.15, max(ys) + 0.15)
        if net in channel:
            track(cell, channel, net, ends[0][0] + 0.15, ends[0][1])
    assert jumps <= JUMPS

    # nmos row, then the pmos rows in their well
    base = place_row(cell, channel, nmos_row, rows_x, base, NMOS_SPACE, QUIET_GOOD)[0]
    base = place_tap(cell, channel, taps["monitor_ptap"], "vss", rows_x, base, 0.03)
    well_y = base + TAP_GAP
    base = place_tap(cell, channel, taps["monitor_ntap"], "vin", rows_x, well_y, 0.24)
    base = place_row(cell, channel, pmos_row, rows_x, base, PMOS_SPACE, QUIET_GOOD)[0]
    base = place_row(cell, channel, pullup_row, rows_x, base, PMOS_SPACE)[0]
    base = place_tap(cell, channel, taps["monitor_ntap"], "vin", rows_x, base, 0.24)
    rectangle(cell, NWELL, rows_x - 0.24, well_y, rows_x + tap_length + 0.24, base - ROW_GAP)

    # ramp capacitor in the corner over the channel and the array
    plate = devices["monitor_plate"]
    (plate_x0, plate_y0), (plate_x1, plate_y1) = plate.bounding_box()
    plate_x, plate_y = snap(-plate_x0), snap(-plate_y0)
    cell.add(gdstk.Reference(plate, (plate_x, plate_y)))
    plate_top = plate_y + plate_y1
    top_plate = shapes(plate, TOPMETAL1)[0]

    # vin to the top plate and ramp to the bottom plate, from their straps above the capacitor
    vin_x, vin_y = channel["vin"][0], plate_top + 1.5
    assert plate_x + top_plate[0][0] < vin_x - 0.82
    cell.add(gdstk.Reference(devices["monitor_vin_via"], (vin_x, vin_y)))
    rectangle(cell, METAL4, vin_x - 0.2, vin_y - 0.2, vin_x + 0.2, vin_y + 0.2)
    rectangle(cell, TOPMETAL1, vin_x - 0.82, plate_y + top_plate[1][1] - 2.0, vin_x + 0.82, vin_y)
    ramp_x, ramp_y = channel["ramp"][0], plate_top + 1.0
    cell.add(gdstk.Reference(devices["monitor_ramp_via"], (ramp_x, ramp_y)))
    rectangle(cell, METAL4, ramp_x - 0.2, ramp_y - 0.2, ramp_x + 0.2, ramp_y + 0.2)
    rectangle(cell, METAL5, ramp_x - 0.3, plate_top - 1.0, ramp_x + 0.3, ramp_y + 0.1)
    for net, y in (("vin", vin_y), ("ramp", ramp_y)):
        channel[net][1].append(y)

    straps(cell, channel, PORTS)
    return cell


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
