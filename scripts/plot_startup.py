#!/usr/bin/env python3
"""Plot a startup or reset_cycle bench record (vout with vin where recorded, and the logic signals) for the datasheet."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from startup_figures import BadRecord, column, read_record  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        record = read_record(args.record)
        time = [t * 1e6 for t in record["time"]]
        vout = column(record, "vout")
        signals = [name for name in ("rst_n", "cal_clk", "done") if f"v({name})" in record]
        if not signals:
            raise BadRecord("the record holds none of rst_n, cal_clk and done")
    except (BadRecord, OSError) as error:
        print(f"plot_startup: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    if "v(vin)" in record:
        top.plot(time, column(record, "vin"), label="vin", color="0.6")
    top.plot(time, vout, label="vout", color="C0")
    top.axhline(0.88, color="C3", linestyle=":", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    for index, name in enumerate(signals):
        bottom.plot(time, column(record, name), label=name, color=f"C{index + 2}")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=7)
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
