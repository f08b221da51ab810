#!/usr/bin/env python3
"""Draws the OTA, the adaptive-bias core and the pass device of hutch-vreg with gdstk."""

import argparse
import hashlib
import json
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
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4,
          "Metal5": METAL5, "TopMetal1": TOPMETAL1}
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
view.zoom_fit()
box = view.box()
view.save_image(png, width, max(1, int(width * box.height() / box.width())))
"""


def run_klayout(job, **variables):
    """Runs a KLayout script in batch mode, with each variable given as a global string."""
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as script:
        script.write(job)
    try:
        command = ["klayout", "-b", "-r", script.name]
        for name, value in variables.items():
            command += ["-rd", f"{name}={value}"]
        done = subprocess.run(command, capture_output=True, text=True)
    finally:
        os.unlink(script.name)
    if done.returncode != 0 or "ERROR" in done.stdout + done.stderr:
        raise RuntimeError(f"klayout failed:\n{done.stdout}{done.stderr}")


class Kit:
    """Devices from the kit's own PCells, made one at a time by KLayout and read back as gdstk cells."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)

    def devices(self, requests):
        """requests: {name: (pcell, {parameter: value})}; returns {name: gdstk.Cell}, each flattened."""
        listing = [[name, pcell, {key: value for key, value in params.items()}]
                   for name, (pcell, params) in sorted(requests.items())]
        key = hashlib.sha1(json.dumps(listing, sort_keys=True).encode()).hexdigest()[:16]
        target = self.folder / f"devices_{key}.gds"
        if not target.exists():
            request_file = self.folder / f"devices_{key}.json"
            request_file.write_text(json.dumps(listing))
            run_klayout(PCELL_JOB, kit=KIT_PYTHON, requests=request_file, target=target)
        library = gdstk.read_gds(str(target))
        cells = {cell.name: cell for cell in library.cells}
        missing = set(requests) - set(cells)
        if missing:
            raise RuntimeError(f"the kit made no cell for {sorted(missing)}")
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
    run_klayout(RENDER_JOB, gds=gds, properties=LAYER_PROPERTIES, png=png, width=width)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="where the gds files are written")
    parser.add_argument("--png", metavar="FOLDER", help="also write a picture of each layout here")
    parser.add_argument("blocks", nargs="*", default=sorted(BLOCKS))
    arguments = parser.parse_args()

    folder = Path(arguments.folder)
    kit = Kit(folder / "devices")
    for name in arguments.blocks:
        top = BLOCKS[name](kit)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(top, *top.dependencies(True))
        path = folder / f"{name}.gds"
        library.write_gds(str(path))
        print(f"wrote {path}")
        if arguments.png:
            render(path, Path(arguments.png) / f"layout_{name}.png")


BLOCKS = {}

if __name__ == "__main__":
    sys.exit(main())
