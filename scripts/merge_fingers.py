#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted subcircuit into one instance each, with m."""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


class BadNetlist(Exception):
    pass


def parameters(words):
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not name or not value:
            raise BadNetlist(f"not a parameter: {word}")
        found[name.lower()] = value
    return found


def merge(text):
    """Returns the netlist with identical parallel transistors folded into one, counted in m."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise BadNetlist("no subcircuit")
    if any(line.startswith("+") for line in lines):
        raise BadNetlist("continued lines are not read")

    groups, kept = {}, []
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() != "X" or len(words) < 6 or not MOS.match(words[5]):
            kept.append(line)
            continue
        name, drain, gate, source, body, model = words[:6]
        values = parameters(words[6:])
        count = int(values.pop("m", "1"))
        # source and drain are interchangeable in a symmetric device
        key = (tuple(sorted((drain, source))), gate, body, model, tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = [name, drain, gate, source, body, model, values, 0]
            kept.append(key)
        groups[key][7] += count

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        name, drain, gate, source, body, model, values, count = groups[item]
        words = [name, drain, gate, source, body, model] + [f"{key}={value}" for key, value in values.items()]
        out.append(" ".join(words + ([f"m={count}"] if count > 1 else [])))
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()
    try:
        merged = merge(Path(arguments.source).read_text())
    except (OSError, BadNetlist, ValueError) as error:
        print(f"{arguments.source}: {error}", file=sys.stderr)
        return 1
    Path(arguments.target).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.target).write_text(f"* {Path(arguments.source).name} with parallel fingers merged by scripts/merge_fingers.py\n" + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
