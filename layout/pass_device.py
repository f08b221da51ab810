#!/usr/bin/env python3
"""Draws the pass device of hutch-vreg: the PMOS array with its replica, the nulling resistor and Cc above."""

import math
import sys

import gdstk

from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, NWELL, TOPMETAL1, VIA1, VIA2, VIA3,
                    label, main, rectangle)

PITCH = 0.51
VIA = 0.19

# strip slots of the row
LEFT_FINGERS = 63
REPLICA_SLOT = 65
RIGHT_SLOT = 68
RIGHT_FINGERS = 64
LAST_SLOT = RIGHT_SLOT + RIGHT_FINGERS

PLATE_PITCH = 56.0
PLATES_X = -22.2
PLATES_Y = -1.8


def strip_x(slot):
    return 0.15 + PITCH * slot


def strip_net(slot):
    if slot <= LEFT_FINGERS:
        return "vin" if slot in (0, LEFT_FINGERS) or slot % 2 else "vout"
    if slot == REPLICA_SLOT:
        return "vin"
    if slot == REPLICA_SLOT + 1:
        return "sense"
    local = slot - RIGHT_SLOT
    return "vin" if local % 2 or slot == LAST_SLOT else "vout"


def via_column(cell, x, y0, count=9):
    for row in range(count):
        y = y0 + 0.41 * row
        rectangle(cell, VIA1, x - VIA / 2, y, x + VIA / 2, y + VIA)
    rectangle(cell, METAL1, x - 0.105, y0 - 0.05, x + 0.105, y0 + 0.41 * (count - 1) + VIA + 0.05)


def via_grid(cell, layer, x0, y0, x1, y1):
    columns = int((x1 - x0 - 0.1 - VIA) / 0.48) + 1
    rows = int((y1 - y0 - 0.1 - VIA) / 0.41) + 1
    for column in range(columns):
        for row in range(rows):
            x = x0 + 0.05 + 0.48 * column
            y = y0 + 0.05 + 0.41 * row
            rectangle(cell, layer, x, y, x + VIA, y + VIA)


def band(cell, box):
    for layer in (METAL2, METAL3, METAL4):
        rectangle(cell, layer, *box)
    for layer in (VIA2, VIA3):
        via_grid(cell, layer, *box)


def draw(kit):
    devices = kit.devices({
        "pass_left": ("pmos", {"w": f"{8 * LEFT_FINGERS}u", "l": "0.13u", "ng": LEFT_FINGERS}),
        "pass_right": ("pmos", {"w": f"{8 * RIGHT_FINGERS}u", "l": "0.13u", "ng": RIGHT_FINGERS}),
        "pass_replica": ("pmos", {"w": "8u", "l": "0.13u", "ng": 1}),
        "pass_plate": ("cmim", {"w": "54.8u", "l": "54.8u"}),
        "pass_rc": ("rppd", {"w": "2u", "l": "15.3u", "b": 0}),
        "pass_tap": ("ntap1", {"w": "1u", "l": "67u"}),
        "pass_sense_via": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2",
                                         "vn_columns": 1, "vn_rows": 9}),
        "pass_comp_via": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5",
                                        "vn_columns": 4, "vn_rows": 1}),
        "pass_gate_via": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1",
                                        "vn_columns": 3, "vn_rows": 3, "vt1_columns": 2, "vt1_rows": 2}),
    })

    top = gdstk.Cell("pass_device")

    # pmos row
    top.add(gdstk.Reference(devices["pass_left"], (0, 0)))
    top.add(gdstk.Reference(devices["pass_replica"], (strip_x(REPLICA_SLOT) - 0.15, 0)))
    top.add(gdstk.Reference(devices["pass_right"], (strip_x(RIGHT_SLOT) - 0.15, 0)))
    right_edge = strip_x(LAST_SLOT) + 0.15
    top.add(gdstk.Reference(devices["pass_tap"], (right_edge - 0.31, 9.2), rotation=math.pi / 2))
    rectangle(top, NWELL, -0.6, -0.6, right_edge + 0.6, 10.6)

    # source and drain strips
    for slot in range(LAST_SLOT + 1):
        net = strip_net(slot) if slot not in (LEFT_FINGERS + 1, REPLICA_SLOT + 2) else None
        if net == "vin":
            via_column(top, strip_x(slot), 4.45)
        elif net == "vout":
            via_column(top, strip_x(slot), 0.08)
    for column in range(1, 163):
        rectangle(top, VIA1, 0.3 + 0.41 * column, 9.605, 0.3 + 0.41 * column + VIA, 9.795)

    # gate bar, every finger but the dummies
    fingers = [strip_x(slot) + PITCH / 2 for slot in range(1, LEFT_FINGERS)]
    fingers.append(strip_x(REPLICA_SLOT) + PITCH / 2)
    fingers += [strip_x(slot) + PITCH / 2 for slot in range(RIGHT_SLOT, LAST_SLOT - 1)]
    for x in fingers:
        rectangle(top, GATPOLY, x - 0.065, -0.52, x + 0.065, -0.17)
        rectangle(top, CONT, x - 0.08, -0.73, x + 0.08, -0.57)
    rectangle(top, GATPOLY, fingers[0] - 0.15, -0.8, fingers[-1] + 0.15, -0.5)
    rectangle(top, METAL1, fingers[0] - 0.13, -1.3, fingers[-1] + 0.13, -0.52)

    # dummy gates tied to vin
    for slot in (0, LAST_SLOT - 1):
        x = strip_x(slot) + PITCH / 2
        rectangle(top, GATPOLY, x - 0.065, 8.1, x + 0.065, 8.6)
        rectangle(top, GATPOLY, x - 0.15, 8.55, x + 0.15, 8.85)
        rectangle(top, CONT, x - 0.08, 8.62, x + 0.08, 8.78)
        rectangle(top, METAL1, x - PITCH / 2 - 0.08, 7.9, x - PITCH / 2 + 0.08, 8.83)
        rectangle(top, METAL1, x + PITCH / 2 - 0.08, 7.9, x + PITCH / 2 + 0.08, 8.83)
        rectangle(top, METAL1, x - PITCH / 2 - 0.08, 8.57, x + PITCH / 2 + 0.08, 8.83)

    # source and drain straps
    sense_x = strip_x(REPLICA_SLOT + 1)
    band(top, (0, 4.25, right_edge, 10.4))
    band(top, (0, 0, strip_x(LEFT_FINGERS + 1), 3.85))
    band(top, (sense_x + 0.7, 0, 72.2, 3.85))
    # metal3 and metal4 carry vout across the sense tap, where metal2 is cut
    rectangle(top, METAL3, 0, 0, 72.2, 3.85)
    rectangle(top, METAL4, 0, 0, 72.2, 3.85)

    # replica drain to sense
    top.add(gdstk.Reference(devices["pass_sense_via"], (sense_x, 0.08 + 0.41 * 4 + VIA / 2)))
    rectangle(top, METAL2, sense_x - 0.3, -3.0, sense_x + 0.3, 3.6)

    # nulling resistor, vout at the bottom and comp at the top
    top.add(gdstk.Reference(devices["pass_rc"], (69.8, 1.0)))
    for column in range(4):
        rectangle(top, VIA1, 70.1 + 0.41 * column, 0.625, 70.1 + 0.41 * column + VIA, 0.815)
    top.add(gdstk.Reference(devices["pass_comp_via"], (70.8, 16.58)))

    # miller plates over the row
    for column in range(2):
        for row in range(2):
            origin = (PLATES_X + 0.6 + PLATE_PITCH * column, PLATES_Y + 0.6 + PLATE_PITCH * row)
            top.add(gdstk.Reference(devices["pass_plate"], origin))
    inset = 0.6 + 0.31
    rectangle(top, TOPMETAL1, PLATES_X + inset, PLATES_Y + inset,
              PLATES_X + 2 * PLATE_PITCH - inset, PLATES_Y + 2 * PLATE_PITCH - inset)

    # gate up to the top plates
    gate_x = 10.0
    top.add(gdstk.Reference(devices["pass_gate_via"], (gate_x, -4.2)))
    rectangle(top, METAL1, gate_x - 0.4, -4.2, gate_x + 0.4, -0.52)
    rectangle(top, TOPMETAL1, gate_x - 1.2, -5.3, gate_x + 1.2, PLATES_Y + inset + 2.0)

    label(top, "vin", METAL4, right_edge / 2, 7.0)
    label(top, "vout", METAL4, 50.0, 2.0)
    label(top, "gate", METAL1, gate_x, -1.0)
    label(top, "sense", METAL2, sense_x, -2.7)
    return top


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
