#!/usr/bin/env python3
"""Draws the calibration divider of hutch-vreg: sixteen rppd units in one row and the bottom switch."""

import sys

import gdstk

from common import CONT, GATPOLY, METAL1, METAL2, label, main, rectangle, shapes, via1

UNITS = 16
PITCH = 2.0
RING_GAP = 1.5
# columns of the ring stop short of its rows, whose contacts would otherwise come too close
RING_JOIN = 0.4

# series order across the row, left to right, with xr15 (tap to vout) in the middle
ORDER = [0, 1, 2, 3, 4, 5, 6, 15, 14, 13, 12, 11, 10, 9, 8, 7]

SWITCH_X = -2.31
SWITCH_Y = -0.6
SWITCH_WIDTH = 4.0


def node(index):
    if index == 0:
        return "bottom"
    if index == UNITS:
        return "vout"
    if index == UNITS - 1:
        return "tap"
    return f"s{index}"


def ends(unit):
    # even units have their low end at the bottom
    low, high = node(unit), node(unit + 1)
    return (low, high) if unit % 2 == 0 else (high, low)


def draw(kit):
    devices = kit.devices({
        "cal_unit": ("rppd", {"w": "1u", "l": "73.6u", "b": 0}),
        "cal_switch": ("nmos", {"w": f"{SWITCH_WIDTH}u", "l": "0.13u", "ng": 1}),
    })
    unit = devices["cal_unit"]
    top = gdstk.Cell("cal_divider")
    heads = shapes(unit, METAL1)
    bottom_head, top_head = heads[0], heads[-1]
    (head_x0, bottom_y0), (head_x1, bottom_y1) = bottom_head
    top_y0, top_y1 = top_head[0][1], top_head[1][1]
    bottom_y, top_y = (bottom_y0 + bottom_y1) / 2, (top_y0 + top_y1) / 2
    head_center = (head_x0 + head_x1) / 2

    def slot_x(slot):
        return PITCH * slot

    # the row, a dummy at each end
    slots = UNITS + 2
    for slot in range(slots):
        top.add(gdstk.Reference(unit, (slot_x(slot), 0)))
    nets = [ends(ORDER[position]) for position in range(UNITS)]

    # links between neighbours on the same side
    for position in range(UNITS - 1):
        x0, x1 = slot_x(position + 1) + head_x0, slot_x(position + 2) + head_x1
        for side, (y0, y1) in enumerate(((bottom_y0, bottom_y1), (top_y0, top_y1))):
            if nets[position][side] == nets[position + 1][side]:
                rectangle(top, METAL1, x0, y0, x1, y1)

    # s7 jumps from the left half to the far end of the right half, above the heads
    jump = [position for position in range(UNITS) if nets[position][1] == "s7"]
    assert len(jump) == 2
    track_y = top_y1 + 0.6
    rising = [slot_x(position + 1) + head_center for position in jump]
    for x in rising:
        rectangle(top, METAL1, x - 0.2, top_y0, x + 0.2, track_y + 0.15)
    rectangle(top, METAL1, rising[0] - 0.2, track_y - 0.15, rising[1] + 0.2, track_y + 0.15)

    # substrate ring on vss
    ring_x0 = SWITCH_X - RING_GAP - 1.0
    ring_x1 = slot_x(slots - 1) + head_x1 + RING_GAP
    ring_y0 = bottom_y0 - RING_GAP - 1.0
    ring_y1 = track_y + RING_GAP
    width, height = ring_x1 - ring_x0 + 1.0, ring_y1 - ring_y0 - 1.0 - 2 * RING_JOIN
    taps = kit.devices({
        "cal_tap_row": ("ptap1", {"w": f"{width:.2f}u", "l": "1u"}),
        "cal_tap_column": ("ptap1", {"w": "1u", "l": f"{height:.2f}u"}),
    })
    top.add(gdstk.Reference(taps["cal_tap_row"], (ring_x0, ring_y0)))
    top.add(gdstk.Reference(taps["cal_tap_row"], (ring_x0, ring_y1)))
    for x in (ring_x0, ring_x1):
        top.add(gdstk.Reference(taps["cal_tap_column"], (x, ring_y0 + 1.0 + RING_JOIN)))
        rectangle(top, METAL1, x + 0.08, ring_y0 + 0.5, x + 0.92, ring_y1 + 0.5)

    # dummies, both heads on the ring
    for slot in (0, slots - 1):
        x = slot_x(slot) + head_center
        rectangle(top, METAL1, x - 0.3, ring_y0 + 0.5, x + 0.3, bottom_y1)
        rectangle(top, METAL1, x - 0.3, top_y0, x + 0.3, ring_y1 + 0.5)

    # bottom switch beside the row, drain to the first unit on metal2
    switch = devices["cal_switch"]
    top.add(gdstk.Reference(switch, (SWITCH_X, SWITCH_Y)))
    strips = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in shapes(switch, METAL1)})
    source_x, drain_x = SWITCH_X + strips[0], SWITCH_X + strips[1]
    rectangle(top, METAL1, source_x - 0.08, ring_y0 + 0.5, source_x + 0.08, SWITCH_Y + 0.1)
    first = slot_x(1) + head_center
    via1(top, drain_x, bottom_y)
    via1(top, first, bottom_y)
    rectangle(top, METAL2, drain_x - 0.1, bottom_y - 0.15, first + 0.1, bottom_y + 0.15)

    # the strips beside a 0.13 um gate leave no room for its contact, so the contact sits above the active
    gate = shapes(switch, GATPOLY)[0]
    gate_x = SWITCH_X + (gate[0][0] + gate[1][0]) / 2
    active_top = SWITCH_Y + SWITCH_WIDTH
    pad_y = active_top + 0.3
    rectangle(top, GATPOLY, gate_x - 0.065, active_top, gate_x + 0.065, pad_y + 0.1)
    rectangle(top, GATPOLY, gate_x - 0.15, pad_y, gate_x + 0.15, pad_y + 0.37)
    rectangle(top, CONT, gate_x - 0.08, pad_y + 0.105, gate_x + 0.08, pad_y + 0.265)
    enable_y = pad_y + 1.0
    rectangle(top, METAL1, gate_x - 0.13, pad_y + 0.06, gate_x + 0.13, enable_y + 0.15)
    via1(top, gate_x, enable_y)
    rectangle(top, METAL2, ring_x0 - 1.0, enable_y - 0.15, gate_x + 0.1, enable_y + 0.15)

    # tap and vout leave the ring on metal2
    tap_x = slot_x(UNITS // 2) + head_center + PITCH / 2
    assert nets[UNITS // 2 - 1][1] == nets[UNITS // 2][1] == "tap"
    via1(top, tap_x, top_y)
    rectangle(top, METAL2, tap_x - 0.15, top_y, tap_x + 0.15, ring_y1 + 2.0)
    vout_x = slot_x(UNITS // 2) + head_center
    assert nets[UNITS // 2 - 1][0] == "vout"
    via1(top, vout_x, bottom_y)
    rectangle(top, METAL2, vout_x - 0.15, ring_y0 - 1.0, vout_x + 0.15, bottom_y)

    label(top, "vss", METAL1, ring_x0 + 0.5, ring_y0 + 0.5)
    label(top, "vout", METAL2, vout_x, ring_y0 - 0.8)
    label(top, "tap", METAL2, tap_x, ring_y1 + 1.8)
    label(top, "en", METAL2, ring_x0 - 0.8, enable_y)
    return top


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
