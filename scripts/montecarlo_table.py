#!/usr/bin/env python3
"""Least and greatest start-up figures of the mismatch samples of the startup bench at each corner, and the
samples that miss a limit, as one reST table."""

import argparse
import re
import sys
from pathlib import Path

from ramp_table import CONFIG, FIGURES, FORMATS, HEADINGS, BadRun, misses, read_run, row_limits, rst_table


def sample_runs(out, corner, samples):
    """{sample number: run folder} of a corner in a signoff sim --out folder, which must hold every sample."""
    runs = Path(out) / "spec" / "startup"
    if not runs.is_dir():
        raise BadRun(f"{runs}: no such folder")
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    found = {int(match[1]): folder for folder in runs.iterdir() if (match := pattern.fullmatch(folder.name))}
    if len(found) != samples:
        raise BadRun(f"{runs}: {len(found)} samples of {corner}, not {samples}")
    return dict(sorted(found.items()))


def spread(runs, name):
    values = [run[name] for run in runs.values() if run[name] is not None]
    if not values:
        return "failed"
    return f"{FORMATS[name].format(min(values))} to {FORMATS[name].format(max(values))}"


def missed(runs, limits):
    """Each sample that misses a limit with the figures that miss it, and each that failed to give a figure."""
    words = []
    for sample, run in runs.items():
        if any(run[name] is None for name in FIGURES):
            words.append(f"{sample} (failed)")
        elif names := misses(run, limits):
            words.append(f"{sample} ({', '.join(names)})")
    return "; ".join(words) or "none"


def montecarlo_table(corners, limits):
    heading = ["corner", "samples", *(HEADINGS[name] for name in FIGURES), "missed"]
    rows = [[corner, str(len(runs)), *(spread(runs, name) for name in FIGURES), missed(runs, limits)]
            for corner, runs in corners.items()]
    return rst_table(heading, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the signoff sim --out folder of the startup bench with samples")
    parser.add_argument("--corners", required=True, help="the corners that it holds, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="the samples that each corner holds")
    parser.add_argument("--config", default=CONFIG, help="the configuration whose rows give the limits")
    args = parser.parse_args(argv)
    try:
        limits = row_limits(args.config)
        corners = {corner: {sample: read_run(folder) for sample, folder in sample_runs(args.folder, corner, args.samples).items()}
                   for corner in args.corners.split(",")}
    except BadRun as error:
        print(f"montecarlo_table: {error}", file=sys.stderr)
        return 1
    print(montecarlo_table(corners, limits))
    return 0


if __name__ == "__main__":
    sys.exit(main())
