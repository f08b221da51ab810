#!/usr/bin/env python3
"""Draws the feedback divider of hutch-vreg: the rppd unit array, the fine-tap pass-gate tree and the speed-up capacitors."""

import math
import sys

import gdstk

from common import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL5, NWELL, TOPMETAL1, VIA1, check_stubs, geometry,
                    label, main, metal3_track, rectangle, shapes, turned, via1, via2)

UNITS = 16
SEGMENTS = 16
LEVELS = 5

SEGMENT_PITCH = 6.2
ROW_PITCH = 2.0
RING_GAP = 0.6
TRACK_PITCH = 0.7
HEAD = 0.85
LEVEL_GAP = 0.6

# the two fine units, counted from vss
FINE_LOW = UNITS - 2
FINE_HIGH = UNITS - 1

# capacitor column left of the array
PLATE_EDGE = -12.0
PLATE_GAP = 1.0
VOUT_STACK_X = -8.8
RISER_X = -10.5

# inverter column right of the tree
WELL_TIE_GAP = 1.25
INVERTER_GAP = 0.9


def box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def finger(top, device, x, y, gate_side, vias=(True, True)):
    """One finger with its left strip at x and its gate via over the strip on gate_side (0 left, 1 right)."""
    origin = x - device["strip"]
    top.add(gdstk.Reference(device["cell"], (origin, y)))
    width = device["width"]
    left, right = origin + device["gate"][0], origin + device["gate"][1]
    center = (left + right) / 2
    strips = (x, x + device["pitch"])
    gate_x = strips[gate_side]
    rectangle(top, GATPOLY, left, y + width, right, y + width + 0.48)
    rectangle(top, GATPOLY, center - 0.15, y + width + 0.18, center + 0.15, y + width + 0.48)
    rectangle(top, CONT, center - 0.08, y + width + 0.25, center + 0.08, y + width + 0.41)
    rectangle(top, METAL1, min(gate_x - 0.105, center - 0.18), y + width + 0.185,
              max(gate_x + 0.105, center + 0.18), y + width + 0.475)
    rectangle(top, VIA1, gate_x - 0.095, y + width + 0.235, gate_x + 0.095, y + width + 0.425)
    for strip, wanted in zip(strips, vias):
        if wanted:
            via1(top, strip, y + width / 2)
    return strips, gate_x, y + width + 0.185, y + width / 2


def stub(top, stubs, x, net, start, track_y):
    """Metal2 from a via at start to a Metal3 track, up or down."""
    low, high = sorted((start, track_y))
    rectangle(top, METAL2, x - 0.1, low - 0.145, x + 0.1, high + 0.145)
    via2(top, x, track_y)
    stubs.append((x, net, low, high))


def draw(kit):
    devices = kit.devices({
        "divider_segment": ("rppd", {"w": "1u", "l": "4.6u", "b": 0}),
        "divider_switch": ("pmos", {"w": "1u", "l": "0.13u", "ng": 1}),
        "divider_inverter_n": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}),
        "divider_fine_plate": ("cmim", {"w": "36.5u", "l": "36.5u"}),
        "divider_coarse_plate": ("cmim", {"w": "13.8u", "l": "13.8u"}),
        "divider_stack_top": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2,
                                            "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1}),
        "divider_stack_plate": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2,
                                              "vn_rows": 2}),
        "divider_stack_ground": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2,
                                               "vn_rows": 2}),
    })
    switch, inverter_n = geometry(devices["divider_switch"]), geometry(devices["divider_inverter_n"])
    top = gdstk.Cell("feedback_divider")
    stubs = []

    # segment turned a quarter turn, heads left and right
    segment = devices["divider_segment"]
    frame = turned(box(segment))
    reach, span = -frame[0], frame[2] - frame[0]
    heads = sorted({tuple(round(v, 3) for v in turned((b[0][0], b[0][1], b[1][0], b[1][1])))
                    for b in shapes(segment, METAL1)})

    def head(column, row, side):
        x0, y0, x1, y1 = heads[side]
        x, y = column * SEGMENT_PITCH + reach, row * ROW_PITCH
        return x + x0, y + y0, x + x1, y + y1

    def head_center(column, row, side):
        x0, y0, x1, y1 = head(column, row, side)
        return (x0 + x1) / 2, (y0 + y1) / 2

    def link(row, boundary):
        x0, y0, _, y1 = head(boundary - 1, row, 1)
        rectangle(top, METAL1, x0, y0, head(boundary, row, 0)[2], y1)

    def riser(column, row, side, rows):
        x0, y0, x1, _ = head(column, row, side)
        rectangle(top, METAL1, x0, y0, x1, head(column, row + rows, side)[3])

    # array, one unit a row, inside a ring of dummies
    for row in range(-1, UNITS + 1):
        for column in range(-1, SEGMENTS + 1):
            top.add(gdstk.Reference(segment, (column * SEGMENT_PITCH + reach, row * ROW_PITCH), rotation=math.pi / 2))
    for row in range(UNITS):
        for boundary in range(1, SEGMENTS):
            link(row, boundary)
    for row in range(UNITS - 1):
        if row % 2 == 0:
            riser(SEGMENTS - 1, row, 1, 1)
        else:
            riser(0, row, 0, 1)

    # dummy heads and the bottom of the string on vss
    for row in (-1, UNITS):
        for boundary in range(SEGMENTS + 2):
            link(row, boundary)
    for column in (-1, SEGMENTS):
        for side in (0, 1):
            riser(column, -1, side, UNITS + 1)
    x0, y0, _, y1 = head(-1, 0, 1)
    rectangle(top, METAL1, x0, y0, head(0, 0, 0)[2], y1)

    # ring outline
    left = -SEGMENT_PITCH - RING_GAP - 1.0
    right = SEGMENTS * SEGMENT_PITCH + span + RING_GAP
    bottom = -ROW_PITCH + frame[1] - RING_GAP - 1.0
    ceiling = UNITS * ROW_PITCH + frame[3] + RING_GAP
    width = right + 1.0 - left

    # tree floor plan, bottom up, each level with its gate and join tracks above it
    ntap_low = ceiling + 1.0 + 0.8
    level_y = {1: {"low": ntap_low + 1.6, "high": ntap_low + 1.6 + ROW_PITCH}}
    tracks = {}
    y = level_y[1]["high"] + switch["width"] + HEAD
    for level in range(1, LEVELS + 1):
        joins = ["fb"] if level == LEVELS else ["low", "high"]
        names = [f"trim{level - 1}", f"trim{level - 1}_b"] + joins
        tracks[level] = {name: y + TRACK_PITCH * index for index, name in enumerate(names)}
        y = tracks[level][names[-1]] + LEVEL_GAP
        if level < LEVELS:
            level_y[level + 1] = {"low": y, "high": y}
            y += switch["width"] + HEAD
    ntap_high = y + 0.2
    tree_top = ntap_high + 1.0

    # code c taps row 15 at boundary c, or row 14 at boundary 32 - c
    fine = 2 * SEGMENTS
    level_inputs = []
    for code in range(fine):
        if code < SEGMENTS:
            level_inputs.append(("high", head_center(code, FINE_HIGH, 0), None))
        else:
            level_inputs.append(("low", head_center(fine - code - 1, FINE_LOW, 1), None))

    # tree, each switch halfway along the join below it
    for level in range(1, LEVELS + 1):
        outputs = []
        for index, (group, (x, input_y), input_net) in enumerate(level_inputs):
            y = level_y[level][group]
            strips, gate_x, gate_start, strip_y = finger(top, switch, x, y, 0)
            if level == 1:
                # row 15 switches sit one row pitch higher, so every tap wire rises the same height
                via1(top, x, input_y)
                rectangle(top, METAL2, x - 0.1, input_y - 0.145, x + 0.1, strip_y + 0.145)
                stubs.append((x, f"tap{index}", input_y, strip_y))
            else:
                stub(top, stubs, x, input_net, strip_y, input_y)
            gate = f"trim{level - 1}" + "_b" * (index % 2)
            stub(top, stubs, gate_x, gate, gate_start, tracks[level][gate])
            outputs.append((group, strips[1], strip_y))
        level_inputs = []
        for pair in range(len(outputs) // 2):
            (group, x0, y0), (_, x1, y1) = outputs[2 * pair], outputs[2 * pair + 1]
            net = "fb" if level == LEVELS else f"{group}{level}_{pair}"
            track_y = tracks[level]["fb" if level == LEVELS else group]
            stub(top, stubs, x0, net, y0, track_y)
            stub(top, stubs, x1, net, y1, track_y)
            metal3_track(top, track_y, min(x0, x1) - 0.145, max(x0, x1) + 0.145)
            level_inputs.append((group, ((x0 + x1) / 2, track_y), net))
    fb_x, fb_y = level_inputs[0][1]

    # inverters, each on its own level's tracks
    tie_x = SEGMENTS * SEGMENT_PITCH + WELL_TIE_GAP
    p_x = tie_x + 1.0 + INVERTER_GAP + switch["strip"]
    well_right = p_x - switch["strip"] + switch["length"] + 0.4
    n_x = well_right + 0.5 + inverter_n["strip"]
    assert n_x - inverter_n["strip"] + inverter_n["length"] + 0.5 < right
    for level in range(1, LEVELS + 1):
        y = level_y[level]["high"]
        gate, complement = f"trim{level - 1}", f"trim{level - 1}_b"
        strips, gate_x, gate_start, strip_y = finger(top, switch, p_x, y, 0, (False, True))
        stub(top, stubs, gate_x, gate, gate_start, tracks[level][gate])
        stub(top, stubs, strips[1], complement, strip_y, tracks[level][complement])
        rectangle(top, METAL1, tie_x + 0.5, y + 0.3, strips[0] + 0.08, y + 0.7)
        strips, gate_x, gate_start, strip_y = finger(top, inverter_n, n_x, y, 1, (True, False))
        stub(top, stubs, gate_x, gate, gate_start, tracks[level][gate])
        stub(top, stubs, strips[0], complement, strip_y, tracks[level][complement])
        rectangle(top, METAL1, strips[1] - 0.08, y + 0.1, right + 0.5, y + 0.4)
        start = min(x for x, net, _, _ in stubs if net in (gate, complement))
        for net in (gate, complement):
            metal3_track(top, tracks[level][net], start - 0.145, gate_x + 0.145)
        label(top, gate, METAL3, gate_x, tracks[level][gate])
    assert len({round(high - low, 3) for _, net, low, high in stubs if net.startswith("tap")}) == 1
    check_stubs(stubs)

    # ptap ring, vss column of the inverters, ntap frame of the tree
    tap_rows = [
        ("ptap1", left, bottom, width, 1.0),
        ("ptap1", left, ceiling, width, 1.0),
        ("ptap1", left, bottom + 1.0, 1.0, ceiling - bottom - 1.0),
        ("ptap1", right, bottom + 1.0, 1.0, ceiling - bottom - 1.0),
        ("ptap1", right, ceiling + 1.0, 1.0, tree_top - ceiling - 1.0),
        ("ntap1", -0.5, ntap_low, tie_x + 1.5, 1.0),
        ("ntap1", -0.5, ntap_high, tie_x + 1.5, 1.0),
        ("ntap1", tie_x, ntap_low + 1.0, 1.0, ntap_high - ntap_low - 1.0),
    ]
    names = [f"divider_{pcell}_{round(w * 100)}_{round(h * 100)}" for pcell, _, _, w, h in tap_rows]
    taps = kit.devices({name: (pcell, {"w": f"{w:.2f}u", "l": f"{h:.2f}u"})
                        for name, (pcell, _, _, w, h) in zip(names, tap_rows)})
    for name, (pcell, x, y, w, h) in zip(names, tap_rows):
        top.add(gdstk.Reference(taps[name], (x, y)))
        rectangle(top, METAL1, x, y, x + w, y + h)
    rectangle(top, NWELL, -1.0, ntap_low - 0.5, well_right, ntap_high + 1.5)

    # dummy ring to the ptap ring
    for row, rail in ((-1, bottom + 0.9), (UNITS, ceiling + 0.1)):
        for boundary in range(SEGMENTS + 2):
            x0, y0, _, y1 = head(boundary - 1, row, 1)
            rectangle(top, METAL1, x0, min(y0, rail), head(boundary, row, 0)[2], max(y1, rail))
    for row in (-1, UNITS):
        x0, y0, _, y1 = head(-1, row, 0)
        rectangle(top, METAL1, left + 0.5, y0, x0 + 0.3, y1)
        _, y0, x1, y1 = head(SEGMENTS, row, 1)
        rectangle(top, METAL1, x1 - 0.3, y0, right + 0.5, y1)

    # speed-up capacitors, the fine one beside the array and the coarse one above it
    fine_plate, coarse_plate = devices["divider_fine_plate"], devices["divider_coarse_plate"]
    fine_box, coarse_box = box(fine_plate), box(coarse_plate)
    fine_origin = (PLATE_EDGE - fine_box[2], bottom + 0.4 - fine_box[1])
    coarse_origin = (PLATE_EDGE - coarse_box[2], fine_origin[1] + fine_box[3] + PLATE_GAP - coarse_box[1])
    top.add(gdstk.Reference(fine_plate, fine_origin))
    top.add(gdstk.Reference(coarse_plate, coarse_origin))
    fine_top = max(shapes(fine_plate, TOPMETAL1), key=lambda b: b[1][0])[1][0] + fine_origin[0]
    coarse_top = max(shapes(coarse_plate, TOPMETAL1), key=lambda b: b[1][0])[1][0] + coarse_origin[0]

    # vout from row 15's open end to the fine plate's top
    vout_x, vout_y = head_center(0, FINE_HIGH, 0)
    rectangle(top, METAL2, VOUT_STACK_X, vout_y - 0.15, vout_x + 0.1, vout_y + 0.15)
    top.add(gdstk.Reference(devices["divider_stack_top"], (VOUT_STACK_X, vout_y)))
    rectangle(top, TOPMETAL1, fine_top - 1.0, vout_y - 0.82, VOUT_STACK_X + 0.82, vout_y + 0.82)
    label(top, "vout", METAL2, (VOUT_STACK_X + vout_x) / 2, vout_y)

    # s224 to the fine plate's bottom and the coarse plate's top
    bottom_x = head_center(0, FINE_LOW, 0)[0]
    bottom_y = (head(0, FINE_LOW - 1, 0)[1] + head(0, FINE_LOW, 0)[3]) / 2
    via1(top, bottom_x, bottom_y)
    rectangle(top, METAL2, RISER_X - 0.15, bottom_y - 0.15, bottom_x + 0.1, bottom_y + 0.15)
    top.add(gdstk.Reference(devices["divider_stack_plate"], (RISER_X, bottom_y)))
    rectangle(top, METAL5, PLATE_EDGE - 1.0, bottom_y - 0.305, RISER_X, bottom_y + 0.305)
    riser_top = coarse_origin[1] + (coarse_box[1] + coarse_box[3]) / 2
    rectangle(top, METAL2, RISER_X - 0.15, bottom_y, RISER_X + 0.15, riser_top)
    top.add(gdstk.Reference(devices["divider_stack_top"], (RISER_X, riser_top)))
    rectangle(top, TOPMETAL1, coarse_top - 1.0, riser_top - 0.82, RISER_X + 0.82, riser_top + 0.82)

    # vss from the ring's corner to the coarse plate's bottom
    ground_x, ground_y = left + 0.5, ceiling + 0.5
    top.add(gdstk.Reference(devices["divider_stack_ground"], (ground_x, ground_y)))
    plate_low = coarse_origin[1] + coarse_box[1]
    rectangle(top, METAL5, PLATE_EDGE - 1.0, plate_low, ground_x + 0.35, plate_low + 0.6)
    rectangle(top, METAL5, ground_x - 0.35, ground_y - 0.305, ground_x + 0.35, plate_low + 0.6)

    # ports
    label(top, "vss", METAL1, (left + right) / 2, bottom + 0.5)
    label(top, "vin", METAL1, tie_x + 0.5, (ntap_low + ntap_high) / 2)
    label(top, "fb", METAL3, fb_x, fb_y)
    return top


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
