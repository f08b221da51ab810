"""Device and wiring helpers that the block layouts of hutch-vreg share.

Each block is drawn by its own file beside this one (python3 layout/BLOCK.py build/gds), from the
kit's own PCells made one device at a time by KLayout, placed and wired with gdstk.
"""

import argparse
import json
import os
import subprocess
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
METAL5 = (67, 0)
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


# Rows of abutted single fingers, wired on Metal2 stubs up to Metal3 tracks (the OTA)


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
            # the gate pads of two short live fingers side by side overlap
            if index and fingers[index - 1] not in down and fingers[index - 1] != gate:
                raise RuntimeError(f"short fingers of {fingers[index - 1]} and {gate} abut in one row")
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


# Rows of spaced units, wired to Metal2 tracks that join Metal3 straps in a channel beside them
# (the adaptive-bias core)

UNIT_TRACK_PITCH = 0.6
ROW_GAP = 0.3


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


def gate_length(unit):
    gate = shapes(unit, GATPOLY)[0]
    return round(gate[1][0] - gate[0][0], 3)


def place_row(cell, channel, slots, x, base, space, order=()):
    """slots are (unit, left net, gate net, right net), or a gap in um; a net of None stays open

    Tracks run the row's length in the order that their nets first appear, or nearest the row first
    for the nets in order.
    """
    def tracks_of(nets):
        return sorted(unique(nets), key=lambda net: order.index(net) if net in order else len(order))

    units = [slot for slot in slots if not isinstance(slot, float)]
    below = tracks_of(net for slot in units for net in (slot[1], slot[3]))
    above = tracks_of(slot[2] for slot in units)
    height = max(terminals(slot[0])["height"] for slot in units)
    lift = 0.4 if any(gate_length(slot[0]) < 0.3 for slot in units) else 0.0
    y = base + 0.65 + UNIT_TRACK_PITCH * (len(below) - 1)
    below_y = {net: y - 0.5 - UNIT_TRACK_PITCH * index for index, net in enumerate(below)}
    above_y = {net: y + height + 0.6 + lift + UNIT_TRACK_PITCH * index for index, net in enumerate(above)}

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
        gate_x, gate_y = x + pins["gate"][0], y + pins["gate"][1]
        length = gate_length(unit)
        if gate and length < 0.3:
            # a short gate's pad would come too close to its strips, so it sits 0.3 um above the active
            rectangle(cell, GATPOLY, gate_x - length / 2, gate_y, gate_x + length / 2, gate_y + 0.4)
            gate_y += 0.3
        if gate:
            gate_contact(cell, gate_x, gate_y, above_y[gate])
        placed.append(pins)
        x += pins["width"] + space

    end = x - space + 0.3
    for tracks in (below_y, above_y):
        for net, track_y in tracks.items():
            track(cell, channel, net, end, track_y)
    top = y + height + 0.75 + lift + UNIT_TRACK_PITCH * (len(above) - 1)
    return top + ROW_GAP, placed, below_y, y


def straps(cell, channel, ports):
    """The channel's Metal3 straps over the heights of their tracks, with the ports labelled."""
    for net, (strap, heights) in channel.items():
        rectangle(cell, METAL3, strap - 0.2, min(heights) - 0.2, strap + 0.2, max(heights) + 0.2)
        if net in ports:
            label(cell, net, METAL3, strap, (min(heights) + max(heights)) / 2)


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


def main(draw, doc=None):
    """Writes FOLDER/NAME.gds of the cell that draw(kit) returns, and with --png a picture of it."""
    parser = argparse.ArgumentParser(description=doc)
    parser.add_argument("folder", help="where the gds file is written")
    parser.add_argument("--png", metavar="FOLDER", help="also write a picture of the layout here")
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = draw(Kit())
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    path = folder / f"{top.name}.gds"
    library.write_gds(str(path))
    print(f"wrote {path}")
    if arguments.png:
        render(path, Path(arguments.png) / f"layout_{top.name}.png")
    return 0
