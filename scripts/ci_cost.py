#!/usr/bin/env python3
"""Cost of every bench of a signoff run, read from its run folders: runs, seconds a run and timepoints."""

import argparse
import re
import sys
from pathlib import Path

TIMEPOINTS = re.compile(r"^Transient timepoints = (\d+)\s*$", re.MULTILINE)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.MULTILINE)


class BadRun(Exception):
    pass


def run_cost(folder):
    """Seconds from each command file of a run folder to its log, added up, and the timepoints that ngspice
    printed. A run.log beside a run folder is a planted fault's own signoff run, whose runs are counted
    where they are."""
    folder = Path(folder)
    commands = sorted(folder.glob("*.log.cmd"))
    if not commands:
        raise BadRun(f"{folder}: no command file")
    spans = []
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise BadRun(f"{folder}: no log beside {command.name}")
        if log.name == "run.log" and (folder / "run").is_dir():
            continue
        spans.append((command.stat().st_mtime, log.stat().st_mtime))
    if not spans:
        spans = [(command.stat().st_mtime, command.with_suffix("").stat().st_mtime) for command in commands]
    text = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    points = [int(value) for value in TIMEPOINTS.findall(text)]
    deck = (folder / "run.sp").read_text(errors="replace") if (folder / "run.sp").is_file() else ""
    if re.search(r"^rusage\b", deck, re.MULTILINE) and not (points and ANALYSIS.search(text)):
        raise BadRun(f"{folder}: the deck asks for rusage, and its log has no timepoints or analysis time")
    return {
        "seconds": sum(end - start for start, end in spans),
        "start": min(start for start, _ in spans),
        "end": max(end for _, end in spans),
        "timepoints": sum(points) if points else None,
    }


def bench_of(folder, root):
    """Configuration and bench of a run folder. Corners, samples and cells are runs of one bench, and a
    planted fault's runs are named by the fault."""
    parts = Path(folder).relative_to(root).parts
    if len(parts) < 2:
        raise BadRun(f"{folder}: not a run folder under a configuration")
    rest = [part for part in parts[1:] if part not in ("spec", "run")]
    if rest[0] == "faults":
        if len(rest) < 2:
            raise BadRun(f"{folder}: a faults folder without a fault")
        return parts[0], f"fault {rest[1]}, " + (rest[2] if len(rest) > 3 else "patch and build")
    if rest[0] == "cells":
        return parts[0], "extraction and LVS"
    if rest[0] == "drc":
        return parts[0], "DRC"
    if len(rest) < 2:
        raise BadRun(f"{folder}: no bench and corner folder")
    return parts[0], rest[0]


def collect(root):
    root = Path(root)
    folders = sorted({path.parent for path in root.rglob("*.log.cmd")})
    if not folders:
        raise BadRun(f"{root}: no run folders")
    benches = {}
    for folder in folders:
        key = bench_of(folder, root)
        cost = run_cost(folder)
        cost["run"] = folder.name
        benches.setdefault(key, []).append(cost)
    return benches


def summary(benches):
    origin = min(run["start"] for runs in benches.values() for run in runs)
    rows = []
    for (config, bench), runs in benches.items():
        seconds = [run["seconds"] for run in runs]
        points = [run["timepoints"] for run in runs if run["timepoints"] is not None]
        rows.append({
            "config": config,
            "bench": bench,
            "runs": len(runs),
            "least_s": min(seconds),
            "most_s": max(seconds),
            "total_s": sum(seconds),
            "least_points": min(points) if points else None,
            "most_points": max(points) if points else None,
            "from_min": (min(run["start"] for run in runs) - origin) / 60,
            "to_min": (max(run["end"] for run in runs) - origin) / 60,
        })
    return sorted(rows, key=lambda row: -row["total_s"])


def table(rows):
    lines = ["| Configuration | Bench | Runs | Seconds a run | Timepoints a run | Run seconds | Minutes into the run |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        points = "" if row["least_points"] is None else f"{row['least_points']} to {row['most_points']}"
        lines.append(f"| {row['config']} | {row['bench']} | {row['runs']} | {row['least_s']:.0f} to {row['most_s']:.0f} "
                     f"| {points} | {row['total_s']:.0f} | {row['from_min']:.1f} to {row['to_min']:.1f} |")
    total = sum(row["total_s"] for row in rows)
    span = max(row["to_min"] for row in rows)
    lines.append(f"| all | | {sum(row['runs'] for row in rows)} | | | {total:.0f} | 0.0 to {span:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="the folder that holds one folder a configuration, build/signoff")
    args = parser.parse_args(argv)
    try:
        rows = summary(collect(args.root))
    except (BadRun, OSError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
