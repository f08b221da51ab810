#!/usr/bin/env python3
"""Draws the OTA, the adaptive-bias core and the pass device of hutch-vreg with gdstk."""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
LAYER_PROPERTIES = KIT_PYTHON.parent / "tech/sg13g2.lyp"

# gds layer and datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
TOPMETAL1 = (126, 0)
LABEL_DATATYPE = 25

PCELL_JOB = """
import json, sys
import pya
sys.path.insert(0, kit)
sys.path.insert(0, kit + "/pycell4klayout-api/source/python")
import sg13g2_pycell_lib
layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, params in json.load(open(requests)):
    device = layout.create_cell(pcell, "SG13_dev", params)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
layout.write(target)
"""

RENDER_JOB = """
import pya
width = int(width)
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = max(1, int(width * box.height() / box.width()))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
"""


def run_klayout(job, **variables):
    """Runs a KLayout script in batch mode, with each variable given as a global string."""
    # The kit's PCell library writes each preprocessed module to the temporary folder under a
    # fixed name and deletes it after loading, so two runs at once (parallel fault builds) race
    # on it: each run gets a temporary folder of its own.
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "job.py"
        script.write_text(job)
        command = ["klayout", "-b", "-r", str(script)]
        for name, value in variables.items():
            command += ["-rd", f"{name}={value}"]
        done = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": folder})
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr:
        raise RuntimeError(f"klayout failed:\n{done.stdout}{done.stderr}")


class Kit:
    """Devices from the kit's own PCells, made one at a time by KLayout and read back as gdstk cells."""

    def devices(self, requests):
        """requests: {name: (pcell, {parameter: value})}; returns {name: gdstk.Cell}, each flattened."""
        listing = [[name, pcell, params] for name, (pcell, params) in requests.items()]
        with tempfile.TemporaryDirectory() as folder:
            request_file, target = Path(folder) / "devices.json", Path(folder) / "devices.gds"
            request_file.write_text(json.dumps(listing))
            run_klayout(PCELL_JOB, kit=KIT_PYTHON, requests=request_file, target=target)
            cells = {cell.name: cell for cell in gdstk.read_gds(str(target)).cells}
        missing = set(requests) - set(cells)
        if missing:
            raise RuntimeError(f"the kit made no cell for {sorted(missing)}")
        for cell in cells.values():
            # the kit's device texts would name nets in the extraction
            cell.remove(*cell.labels)
        return {name: cells[name] for name in requests}


def shapes(cell, layer):
    """Bounding boxes ((x0, y0), (x1, y1)) of a cell's polygons on one layer, left to right, then bottom to top."""
    boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
    return sorted(boxes, key=lambda box: (round(box[0][0], 3), round(box[0][1], 3)))


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def label(cell, text, layer, x, y):
    """A port label on a metal's text purpose, which must lie over that metal."""
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL_DATATYPE))


def render(gds, png, width=640):
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    run_klayout(RENDER_JOB, gds=gds, properties=LAYER_PROPERTIES, png=png, width=width)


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


def via1(cell, x, y):
    rectangle(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rectangle(cell, METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    rectangle(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def via2(cell, x, y):
    rectangle(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rectangle(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
    rectangle(cell, METAL3, x - 0.145, y - 0.15, x + 0.145, y + 0.15)


def metal3_track(cell, y, x0, x1):
    rectangle(cell, METAL3, x0, y - 0.15, x1, y + 0.15)


def column(cell, x, y0, y1):
    rectangle(cell, METAL2, x - 0.15, min(y0, y1) - 0.2, x + 0.15, max(y0, y1) + 0.2)


def geometry(cell):
    active = max(shapes(cell, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    strips = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in shapes(cell, METAL1)})
    gate = shapes(cell, GATPOLY)[0]
    return {"cell": cell, "width": active[1][1], "length": active[1][0],
            "strip": strips[0], "pitch": strips[1] - strips[0], "gate": (gate[0][0], gate[1][0])}


def row(top, device, x0, y0, flip, fingers, strips, down, tracks):
    """Abutted single fingers with their sources or drains on strips, gates towards the tracks.

    Strips on a net of down run on Metal1 to that rail, the others rise on Metal2 to their track.
    With flip -1 the row is mirrored so that its gates face down. Returns the Metal2 stubs drawn.
    """
    assert len(strips) == len(fingers) + 1
    width, pitch = device["width"], device["pitch"]
    stubs = []

    def box(layer, xa, ya, xb, yb):
        rectangle(top, layer, xa, y0 + flip * ya, xb, y0 + flip * yb)

    def stub(x, start, net):
        box(METAL2, x - 0.1, start, x + 0.1, (tracks[net] - y0) * flip + 0.145)
        via2(top, x, tracks[net])
        stubs.append((x, net, *sorted((y0 + flip * start, tracks[net]))))

    for index, gate in enumerate(fingers):
        x = x0 + index * pitch
        top.add(gdstk.Reference(device["cell"], (x, y0), x_reflection=flip < 0))
        left, right = x + device["gate"][0], x + device["gate"][1]
        center = (left + right) / 2
        left_strip, right_strip = x + device["strip"], x + device["strip"] + pitch

        # gate contact
        box(GATPOLY, left, width, right, width + 0.48)
        box(GATPOLY, center - 0.15, width + 0.18, center + 0.15, width + 0.48)
        box(CONT, center - 0.08, width + 0.25, center + 0.08, width + 0.41)
        # a short dummy keeps its pad to the contact, or it would come too close to the pad beside it
        reach = 0.08 if right - left < 0.3 and gate in down else 0.18
        box(METAL1, center - reach, width + 0.185, center + reach, width + 0.475)

        if gate in down:
            # a dummy ties its gate to a strip of its own net, on the side away from live gates
            left_free = strips[index] == gate and (index == 0 or fingers[index - 1] == gate)
            right_free = strips[index + 1] == gate and (index == len(fingers) - 1 or fingers[index + 1] == gate)
            side = left_strip if left_free or not right_free else right_strip
            box(METAL1, min(side - 0.08, center), width + 0.185, max(side + 0.08, center), width + 0.475)
            box(METAL1, side - 0.08, width - 0.1, side + 0.08, width + 0.475)
            continue

        via_x = center
        if right - left < 0.3:
            # a short gate leaves no room for its stub beside the strip stubs, so it rises over its left
            # strip when that strip runs to a rail or carries the gate's own net, else beside the row
            via_x = left_strip
            if strips[index] not in down and strips[index] != gate:
                assert index == 0
                via_x = left_strip - 0.45
            box(METAL1, via_x - 0.105, width + 0.185, center + 0.18, width + 0.475)
        box(VIA1, via_x - 0.095, width + 0.235, via_x + 0.095, width + 0.425)
        stub(via_x, width + 0.185, gate)

    # strips
    for index, net in enumerate(strips):
        x = x0 + device["strip"] + index * pitch
        if net in down:
            box(METAL1, x - 0.08, (down[net] - y0) * flip, x + 0.08, 0.1)
        else:
            via1(top, x, y0 + flip * (width - 0.205))
            stub(x, width - 0.35, net)
    return stubs


def check_stubs(stubs):
    for index, (x, net, y0, y1) in enumerate(stubs):
        for other_x, other_net, other_y0, other_y1 in stubs[index + 1:]:
            if net != other_net and abs(x - other_x) < 0.41 and y0 < other_y1 + 0.36 and other_y0 < y1 + 0.36:
                raise RuntimeError(f"stubs of {net} and {other_net} meet near x = {x:.2f}")


def draw_ota(kit):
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


BIAS_TRACK_PITCH = 0.6
STRAP_PITCH = 0.8
ROW_GAP = 0.3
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


def unique(items):
    return list(dict.fromkeys(item for item in items if item))


def extent(cell, layer):
    found = shapes(cell, layer)
    return (min(b[0][0] for b in found), min(b[0][1] for b in found),
            max(b[1][0] for b in found), max(b[1][1] for b in found))


def via(cell, layer, x, y):
    rectangle(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def track(cell, channel, net, x_end, y):
    strap, heights = channel[net]
    rectangle(cell, METAL2, strap - 0.15, y - 0.15, x_end, y + 0.15)
    via(cell, VIA2, strap, y)
    heights.append(y)


def drop(cell, x, y, track_y):
    rectangle(cell, METAL1, x - 0.13, track_y - 0.15, x + 0.13, y + 0.01)
    via(cell, VIA1, x, track_y)


def gate_contact(cell, x, y, track_y):
    rectangle(cell, GATPOLY, x - 0.15, y, x + 0.15, y + 0.37)
    rectangle(cell, CONT, x - 0.08, y + 0.14, x + 0.08, y + 0.30)
    rectangle(cell, METAL1, x - 0.13, y + 0.09, x + 0.13, track_y + 0.15)
    via(cell, VIA1, x, track_y)


def terminals(unit):
    strips = sorted({tuple(round(v, 3) for corner in b for v in corner) for b in shapes(unit, METAL1)})
    gate = shapes(unit, GATPOLY)[0]
    activ = extent(unit, ACTIV)
    return {
        "left": ((strips[0][0] + strips[0][2]) / 2, strips[0][1]),
        "right": ((strips[-1][0] + strips[-1][2]) / 2, strips[-1][1]),
        "gate": ((gate[0][0] + gate[1][0]) / 2, activ[3]),
        "width": activ[2],
        "height": activ[3],
    }


def place_row(cell, channel, slots, x, base, space):
    """slots are (unit, left net, gate net, right net), or a gap in um; a net of None stays open"""
    units = [slot for slot in slots if not isinstance(slot, float)]
    below = unique(net for slot in units for net in (slot[1], slot[3]))
    above = unique(slot[2] for slot in units)
    height = max(terminals(slot[0])["height"] for slot in units)
    y = base + 0.65 + BIAS_TRACK_PITCH * (len(below) - 1)
    below_y = {net: y - 0.5 - BIAS_TRACK_PITCH * index for index, net in enumerate(below)}
    above_y = {net: y + height + 0.6 + BIAS_TRACK_PITCH * index for index, net in enumerate(above)}

    placed = []
    for slot in slots:
        if isinstance(slot, float):
            x += slot
            continue
        unit, left, gate, right = slot
        pins = terminals(unit)
        cell.add(gdstk.Reference(unit, (x, y)))
        for side, net in (("left", left), ("right", right)):
            pin_x, pin_y = pins[side]
            pins[side] = (x + pin_x, y + pin_y)
            if net:
                drop(cell, x + pin_x, y + pin_y, below_y[net])
        gate_x, gate_y = pins["gate"]
        if gate:
            gate_contact(cell, x + gate_x, y + gate_y, above_y[gate])
        placed.append(pins)
        x += pins["width"] + space

    end = x - space + 0.3
    for tracks in (below_y, above_y):
        for net, track_y in tracks.items():
            track(cell, channel, net, end, track_y)
    top = y + height + 0.75 + BIAS_TRACK_PITCH * (len(above) - 1)
    return top + ROW_GAP, placed, below_y, y


def place_tap(cell, channel, tap, net, x, base, margin):
    y = base + margin
    cell.add(gdstk.Reference(tap, (x, y)))
    x0, y0, x1, y1 = extent(tap, METAL1)
    via_x = x + x0 + 0.3
    while via_x < x + x1 - 0.3:
        via(cell, VIA1, via_x, y + 0.5)
        via_x += 1.0
    track(cell, channel, net, x + x1, y + 0.5)
    return y + 1.0 + margin + ROW_GAP


def turned(bounds):
    x0, y0, x1, y1 = bounds
    return (-y1, x0, -y0, x1)


def draw_adaptive_bias(kit):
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

    # channel straps and ports
    for net, (strap, heights) in channel.items():
        rectangle(cell, METAL3, strap - 0.2, min(heights) - 0.2, strap + 0.2, max(heights) + 0.2)
        if net in PORTS:
            label(cell, net, METAL3, strap, (min(heights) + max(heights)) / 2)
    return cell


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


def draw_pass_device(kit):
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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where the gds files are written")
    parser.add_argument("--png", metavar="FOLDER", help="also write a picture of each layout here")
    parser.add_argument("blocks", nargs="*", default=sorted(BLOCKS))
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Kit()
    for name in arguments.blocks:
        top = BLOCKS[name](kit)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = folder / f"{name}.gds"
        library.write_gds(str(path))
        print(f"wrote {path}")
        if arguments.png:
            render(path, Path(arguments.png) / f"layout_{name}.png")


BLOCKS = {"ota": draw_ota, "adaptive_bias": draw_adaptive_bias, "pass_device": draw_pass_device}

if __name__ == "__main__":
    sys.exit(main())
