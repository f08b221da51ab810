#!/usr/bin/env python3
"""Plot the ramp_fast, brownout and line_step records of one corner side by side for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from startup_figures import BadRecord, column, read_record  # noqa: E402

PANELS = [
    ("ramp_fast", "1 us ramp from zero, 0.1 mA"),
    ("brownout", "brown-out to 0.8 V, 0.1 mA"),
    ("line_step", "1.08 to 1.32 V and back"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim, holding spec/BENCH/CORNER[_iload_...]")
    parser.add_argument("--output", required=True)
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)

    records = {}
    try:
        for bench, _ in PANELS:
            folders = sorted(folder for root in args.runs for folder in (Path(root) / "spec" / bench).glob(f"{args.corner}*"))
            if not folders:
                raise BadRecord(f"no {bench} run at {args.corner} under {' '.join(args.runs)}")
            records[bench] = [(folder.name, read_record(folder / f"{bench}.dat")) for folder in folders]
    except (BadRecord, OSError) as error:
        print(f"plot_transients: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 3, figsize=(9.6, 3.2), sharey=True)
    for axis, (bench, title) in zip(axes, PANELS):
        first = True
        for name, record in records[bench]:
            time = [t * 1e6 for t in record["time"]]
            if first:
                axis.plot(time, column(record, "vin"), color="0.6", label="vin")
                first = False
            load = "5 mA" if name.endswith("5m") else "0.1 mA"
            label = f"vout, {load}" if bench == "line_step" else "vout"
            axis.plot(time, column(record, "vout"), label=label)
        axis.axhline(0.88, color="C3", linestyle=":", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("us")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("V")
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
