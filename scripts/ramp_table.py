#!/usr/bin/env python3
"""Start-up figures of the startup bench at each supply ramp, corner and load, as one reST table, read
from the run folders of signoff sim."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

CONFIG = "signoff/hutch_vreg.toml"

# the row that judges each figure in CI
ROWS = {"vout_peak": "startup_peak", "startup_fall_mv": "startup_fall", "vout_cal": "calibrated_output"}

FIGURES = ("vout_peak", "startup_fall_mv", "vout_cal", "cal_cycles")
FORMATS = {"vout_peak": "{:.4f}", "startup_fall_mv": "{:.2f}", "vout_cal": "{:.4f}", "cal_cycles": "{:.0f}"}
HEADINGS = {"vout_peak": "vout_peak (V)", "startup_fall_mv": "startup_fall_mv", "vout_cal": "vout_cal (V)",
            "cal_cycles": "cal_cycles"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)", re.MULTILINE)


class BadRun(Exception):
    pass


def spice_number(word):
    match = SPICE_NUMBER.fullmatch(word.strip())
    if not match:
        raise BadRun(f"{word!r} is not a number")
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def last_parameters(deck):
    """The value of each .param from the last line that sets it, as ngspice takes it."""
    found = {}
    for line in deck.splitlines():
        if line[:6].lower() == ".param":
            for name, value in PARAMETER.findall(line[6:]):
                found[name.lower()] = value
    return found


def figures_in(text, where):
    """The last value printed under each figure's name; None where ngspice wrote failed or a value is not finite."""
    found = {}
    for name, word in FIGURE.findall(text):
        name = name.lower()
        if name not in FIGURES:
            continue
        if word.lower() == "failed":
            found[name] = None
            continue
        try:
            value = float(word)
        except ValueError:
            raise BadRun(f"{where}: {name} = {word} is not a number") from None
        found[name] = value if math.isfinite(value) else None
    return found


def read_run(folder):
    """Ramp, load and figures of one run folder. A figure that the run did not give is None, because ngspice
    or the post script failed; a folder without its deck or log cannot be read."""
    folder = Path(folder)
    try:
        deck = (folder / "run.sp").read_text(errors="replace")
        text = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise BadRun(f"{error.filename or folder}: {error.strerror or error}") from None
    if (folder / "post.log").is_file():
        text += "\n" + (folder / "post.log").read_text(errors="replace")

    parameters = last_parameters(deck)
    missing = [name for name in ("ramp", "iload") if name not in parameters]
    if missing:
        raise BadRun(f"{folder}/run.sp: no .param {' or '.join(missing)}")
    try:
        run = {"ramp": spice_number(parameters["ramp"]), "load": spice_number(parameters["iload"])}
    except BadRun as error:
        raise BadRun(f"{folder}/run.sp: {error}") from None
    found = figures_in(text, folder)
    return run | {name: found.get(name) for name in FIGURES}


def corner_run(out, corner):
    """The one run folder of a corner in a signoff sim --out folder of the startup bench, without mismatch."""
    runs = Path(out) / "spec" / "startup"
    if not runs.is_dir():
        raise BadRun(f"{runs}: no such folder")
    found = [folder for folder in runs.iterdir() if folder.is_dir() and "_sample_" not in folder.name
             and (folder.name == corner or folder.name.startswith(corner + "_"))]
    if len(found) != 1:
        raise BadRun(f"{runs}: {len(found)} run folders of {corner}, not one")
    return found[0]


def row_limits(config=CONFIG):
    """{figure: (least, most)} from the rows of the configuration and the file that it includes, whose path
    is the project root's, the folder above the configuration's."""
    path = Path(config)
    try:
        data = tomllib.loads(path.read_text())
        rows = data.get("spec", [])
        if "include" in data:
            rows += tomllib.loads((path.resolve().parents[1] / data["include"]).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BadRun(f"{config}: {error}") from None
    found = {row.get("name"): row for row in rows}
    missing = [name for name in ROWS.values() if name not in found]
    if missing:
        raise BadRun(f"{config}: no row {' or '.join(missing)}")
    return {figure: (found[name].get("min", -math.inf), found[name].get("max", math.inf)) for figure, name in ROWS.items()}


def misses(run, limits):
    """The figures of a run that miss their limits, each with over or under."""
    missed = {}
    for name, (least, most) in limits.items():
        if run[name] is not None and run[name] < least:
            missed[name] = "under"
        elif run[name] is not None and run[name] > most:
            missed[name] = "over"
    return missed


def cell(run, name, limits):
    if run[name] is None:
        return "failed"
    text = FORMATS[name].format(run[name])
    mark = misses(run, limits).get(name)
    return f"{text} {mark}" if mark else text


def rst_table(heading, rows):
    widths = [max(map(len, column)) for column in zip(heading, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(text.ljust(width) for text, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(heading), rule, *map(line, rows), rule])


def ramp_table(runs, limits):
    heading = ["ramp", "corner", "load", *(HEADINGS[name] for name in FIGURES)]
    rows = [[f"{run['ramp'] * 1e6:g} us", run["corner"], f"{run['load'] * 1e3:g} mA",
             *(cell(run, name, limits) for name in FIGURES)]
            for run in runs]
    return rst_table(heading, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff sim --out folders of the startup bench, a row of each corner")
    parser.add_argument("--corners", required=True, help="the corners that every folder holds, with commas between them")
    parser.add_argument("--config", default=CONFIG, help="the configuration whose rows give the limits")
    args = parser.parse_args(argv)
    try:
        limits = row_limits(args.config)
        runs = [read_run(corner_run(folder, corner)) | {"corner": corner}
                for folder in args.folders for corner in args.corners.split(",")]
    except BadRun as error:
        print(f"ramp_table: {error}", file=sys.stderr)
        return 1
    print(ramp_table(runs, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
