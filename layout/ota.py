#!/usr/bin/env python3
"""Draws the OTA of hutch-vreg: input pair, cascode mirror, PMOS loads and the boost array."""

import sys

import gdstk

from common import (METAL1, METAL2, METAL3, NWELL, check_stubs, column, geometry, label, main, metal3_track,
                    rectangle, row, via1, via2)

BOOST_UNITS = 60

CLAMP_FINGERS = 2

OTA_TRACK_PITCH = 0.7
COLUMN_PITCH = 0.7
TAP_GAP = 0.6
HEAD = 0.85

FINGERS = {
    "ota_load": ("pmos", "8u", "1u"),
    "ota_hold": ("pmos", "8u", "0.13u"),
    "ota_input": ("nmos", "8u", "0.5u"),
    "ota_cascode": ("nmos", "12u", "0.5u"),
    "ota_sink": ("nmos", "12u", "6u"),
    "ota_cascode_bias": ("nmos", "1.5u", "6u"),
    "ota_tail": ("nmos", "1u", "2u"),
    "ota_boost": ("nmos", "1u", "0.5u"),
}

# pmos units of two fingers, as (gate, drain)
LOAD1, MIRROR1, LOAD2, MIRROR2, MIRROR3 = ("p1", "p1"), ("p1", "out"), ("p2", "p2"), ("p2", "n3"), ("p2", "casc")
PMOS_ROW = [LOAD1, MIRROR1, LOAD2, MIRROR2] * 2 + [MIRROR3] + [MIRROR2, LOAD2, MIRROR1, LOAD1] * 2

def draw(kit):
    assert BOOST_UNITS % 2 == 0 and 0 < BOOST_UNITS <= 60
    cells = kit.devices({name: (pcell, {"w": w, "l": l, "ng": 1}) for name, (pcell, w, l) in FINGERS.items()})
    unit = {name: geometry(cell) for name, cell in cells.items()}
    boost, pair, sink, cascode, load, hold = (unit[name] for name in (
        "ota_boost", "ota_input", "ota_sink", "ota_cascode", "ota_load", "ota_hold"))
    top = gdstk.Cell("ota")
    stubs = []

    # floorplan
    columns_left = {net: 0.5 + index * COLUMN_PITCH for index, net in enumerate(["vss", "tail", "nboost", "p1", "p2"])}
    left = 0.5 + 5 * COLUMN_PITCH + 0.6
    boost_length = 32 * boost["pitch"] + 0.3
    cascode_x = left + boost_length + 2.5
    bias_x = cascode_x + 4 * sink["pitch"] + 0.3 + 1.0
    cascode_end = bias_x + unit["ota_cascode_bias"]["length"]
    columns_right = {net: cascode_end + 1.0 + index * COLUMN_PITCH for index, net in enumerate(["out", "n3", "casc", "vss"])}
    right = columns_right["vss"] + 0.5

    # boost and sense diode array: three facing pairs of rows, the outer two rows dummies
    channel = 2 * HEAD + OTA_TRACK_PITCH
    pair_pitch = 1.0 + 2 * TAP_GAP + 2 * boost["width"] + channel
    def boost_slot(line, slot):
        return line in range(4) and (slot + (line + 1) // 2) % 2 == 0

    slots = [(line, slot) for line in range(4) for slot in range(15) if boost_slot(line, slot)]
    # boost units are kept nearest the middle of the array, the slots left over become dummies
    slots.sort(key=lambda place: (abs(place[0] - 1.5), abs(place[1] - 7), place))
    kept = set(slots[:BOOST_UNITS // 2])
    rails = [0.5 + facing * pair_pitch for facing in range(4)]
    boost_tracks = []
    for facing in range(3):
        base = rails[facing] + 0.5 + TAP_GAP
        tracks = {"tail": base + boost["width"] + HEAD, "nboost": base + boost["width"] + HEAD + OTA_TRACK_PITCH}
        boost_tracks.append(tracks)
        for flip, y0, rail in ((1, base, rails[facing]), (-1, base + 2 * boost["width"] + channel, rails[facing + 1])):
            line = 2 * facing + (flip < 0) - 1
            fingers, strips = ["vss"], ["vss", "vss"]
            for slot in range(15):
                if (line, slot) in kept:
                    gate, drain = "nboost", "tail"
                elif line in range(4) and not boost_slot(line, slot):
                    gate, drain = "nboost", "nboost"
                else:
                    gate, drain = "vss", "vss"
                fingers += [gate, gate]
                strips += [drain, "vss"]
            fingers.append("vss")
            strips.append("vss")
            stubs += row(top, boost, left, y0, flip, fingers, strips, {"vss": rail}, tracks)
        for y in tracks.values():
            metal3_track(top, y, columns_left["tail"] - 0.15, left + boost_length)

    # input pair, two-finger units in abba, and the base tail
    tail_rail = rails[-1] + 1.15
    pair_y = tail_rail + 0.25 + TAP_GAP
    pair_tracks = {net: pair_y + pair["width"] + HEAD + index * OTA_TRACK_PITCH
                   for index, net in enumerate(["fb", "vref", "p1", "p2", "nbias"])}
    fingers = ["tail"] + ["fb"] * 2 + ["vref"] * 4 + ["fb"] * 2 + ["tail"]
    strips = ["tail", "tail", "p1", "tail", "p2", "tail", "p2", "tail", "p1", "tail", "tail"]
    stubs += row(top, pair, left, pair_y, 1, fingers, strips, {"tail": tail_rail}, pair_tracks)
    tail_x = left + 10 * pair["pitch"] + 0.3 + 1.0
    stubs += row(top, unit["ota_tail"], tail_x, pair_y, 1, ["nbias"], ["tail", "vss"],
                 {"tail": tail_rail, "vss": rails[-1]}, pair_tracks)
    rectangle(top, METAL1, columns_left["tail"] - 0.15, tail_rail - 0.25, tail_x + 0.3, tail_rail + 0.25)
    for y in pair_tracks.values():
        metal3_track(top, y, 0.2, tail_x + unit["ota_tail"]["length"])

    # output cascode mirror: sinks in abba below, cascodes facing them above
    sink_y = rails[0] + 0.5 + TAP_GAP
    cascode_tracks = {net: sink_y + sink["width"] + HEAD + index * OTA_TRACK_PITCH
                      for index, net in enumerate(["n3", "n3s", "outs", "casc", "out"])}
    stubs += row(top, sink, cascode_x, sink_y, 1, ["n3"] * 4, ["n3s", "vss", "outs", "vss", "n3s"],
                 {"vss": rails[0]}, cascode_tracks)
    stubs += row(top, unit["ota_cascode_bias"], bias_x, sink_y, 1, ["casc"], ["casc", "vss"],
                 {"vss": rails[0]}, cascode_tracks)
    cascode_y = cascode_tracks["out"] + HEAD + cascode["width"]
    for drain, source, middle in (("n3", "n3s", 1), ("out", "outs", 3)):
        x = cascode_x + sink["strip"] + middle * sink["pitch"] - cascode["strip"] - cascode["pitch"]
        stubs += row(top, cascode, x, cascode_y, -1, ["casc"] * 2, [drain, source, drain], {}, cascode_tracks)
    for y in cascode_tracks.values():
        metal3_track(top, y, cascode_x, columns_right["casc"] + 0.15)
    cascode_tap = cascode_y + TAP_GAP + 0.5

    # pmos loads and mirrors in two mirrored rows, hold switch and its clamp at the end
    pmos_length = 36 * load["pitch"] + 0.3
    clamp_length = (CLAMP_FINGERS + 1) * hold["pitch"] + 0.3
    pmos_end = pmos_length + 1.0 + hold["length"] + 1.0 + clamp_length
    pmos_x = (left + cascode_end - pmos_end) / 2
    pmos_y = max(pair_tracks["nbias"], cascode_tap) + 2.0 + TAP_GAP + 1.0
    pmos_tracks = {net: pmos_y + load["width"] + HEAD + index * OTA_TRACK_PITCH
                   for index, net in enumerate(["p1", "p2", "out", "n3", "casc", "en"])}
    pmos_top = pmos_tracks["en"] + HEAD + load["width"]
    ntaps = (pmos_y - TAP_GAP - 0.5, pmos_top + TAP_GAP + 0.5)
    fingers, strips = ["vin"], ["vin", "vin"]
    for gate, drain in PMOS_ROW:
        fingers += [gate, gate]
        strips += [drain, "vin"]
    fingers.append("vin")
    strips.append("vin")
    for flip, y0, rail in ((1, pmos_y, ntaps[0]), (-1, pmos_top, ntaps[1])):
        stubs += row(top, load, pmos_x, y0, flip, fingers, strips, {"vin": rail}, pmos_tracks)
    hold_x = pmos_x + pmos_length + 1.0
    clamp_x = hold_x + hold["length"] + 1.0

    # hold runs on the p1 line beyond the loads, where p1 has ended
    pmos_tracks["hold"] = pmos_tracks["p1"]
    stubs += row(top, hold, hold_x, pmos_y, 1, ["en"], ["out", "hold"], {}, pmos_tracks)
    clamp_fingers = ["hold"] * CLAMP_FINGERS + ["vin"]
    clamp_strips = ["vin", "hold"] * (CLAMP_FINGERS // 2) + ["vin", "vin"]
    stubs += row(top, hold, clamp_x, pmos_y, 1, clamp_fingers, clamp_strips, {"vin": ntaps[0]}, pmos_tracks)
    for net, y in pmos_tracks.items():
        if net == "en":
            metal3_track(top, y, hold_x - 0.5, right - 0.2)
        elif net == "hold":
            metal3_track(top, y, hold_x + 0.5, clamp_x + clamp_length)
        elif net in columns_left:
            metal3_track(top, y, columns_left[net] - 0.15, pmos_x + pmos_length)
        else:
            metal3_track(top, y, pmos_x, columns_right[net] + 0.15)
    well = (pmos_x - 2.0, ntaps[0] - 1.0, pmos_x + pmos_end + 3.0, ntaps[1] + 1.0)
    rectangle(top, NWELL, *well)
    check_stubs(stubs)

    # taps
    tap_rows = [("ptap1", left - 0.5, rails[0], cascode_end + 0.5)]
    tap_rows += [("ptap1", left - 0.5, y, left + boost_length + 0.5) for y in rails[1:]]
    tap_rows += [("ptap1", cascode_x - 0.5, cascode_tap, cascode_end + 0.5)]
    tap_rows += [("ntap1", well[0] + 0.5, y, well[2] - 0.5) for y in ntaps]
    names = [f"ota_{pcell}_{round((x1 - x0) * 100)}" for pcell, x0, y, x1 in tap_rows]
    taps = kit.devices({name: (pcell, {"w": f"{x1 - x0:.2f}u", "l": "1u"})
                        for name, (pcell, x0, y, x1) in zip(names, tap_rows)})
    for name, (pcell, x0, y, x1) in zip(names, tap_rows):
        top.add(gdstk.Reference(taps[name], (x0, y - 0.5)))

    # supplies
    for y in rails:
        rectangle(top, METAL1, columns_left["vss"] - 0.15, y - 0.3, left, y + 0.3)
        via1(top, columns_left["vss"], y)
    column(top, columns_left["vss"], rails[0], rails[-1])
    for y in (rails[0], cascode_tap):
        rectangle(top, METAL1, cascode_end, y - 0.3, columns_right["vss"] + 0.15, y + 0.3)
        via1(top, columns_right["vss"], y)
    column(top, columns_right["vss"], rails[0], cascode_tap)
    for x in (pmos_x - 1.0, pmos_x + pmos_end + 1.0):
        column(top, x, *ntaps)
        for y in ntaps:
            via1(top, x, y)

    # nets between the groups
    via1(top, columns_left["tail"], tail_rail)
    column(top, columns_left["tail"], boost_tracks[0]["tail"], tail_rail)
    column(top, columns_left["nboost"], boost_tracks[0]["nboost"], boost_tracks[-1]["nboost"])
    for tracks in boost_tracks:
        for net, y in tracks.items():
            via2(top, columns_left[net], y)
    for net in ("p1", "p2"):
        column(top, columns_left[net], pair_tracks[net], pmos_tracks[net])
        via2(top, columns_left[net], pair_tracks[net])
        via2(top, columns_left[net], pmos_tracks[net])
    for net in ("out", "n3", "casc"):
        column(top, columns_right[net], cascode_tracks[net], pmos_tracks[net])
        via2(top, columns_right[net], cascode_tracks[net])
        via2(top, columns_right[net], pmos_tracks[net])

    # ports
    label(top, "vin", METAL1, pmos_x, ntaps[1])
    label(top, "vss", METAL1, left, rails[0])
    for net in ("fb", "vref", "nbias"):
        label(top, net, METAL3, 0.4, pair_tracks[net])
    label(top, "nboost", METAL2, columns_left["nboost"], boost_tracks[0]["nboost"])
    label(top, "out", METAL3, columns_right["out"], pmos_tracks["out"])
    label(top, "en", METAL3, right - 0.4, pmos_tracks["en"])
    return top


if __name__ == "__main__":
    sys.exit(main(draw, __doc__))
