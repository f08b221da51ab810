#!/usr/bin/env python3
"""Figures of the startup and reset_cycle benches that ngspice's .meas cannot give, read from their records
of the trim search, with every window taken from the rise of done."""

import argparse
import math
import sys
from pathlib import Path

NOMINAL = 0.8
BAND = 0.001
UNTRIMMED_WINDOW = 200e-9

# the last trial and cal_en falling at done settle within 1.3 us (trim_settle bench, ff_wcs)
AFTER_DONE = (2e-6, 4e-6)


class BadRecord(Exception):
    pass


def read_record(path, scale="time", names=(), least=2):
    """Columns of an ngspice wrdata record by lower-case name. The scale must come first and rise, every
    named column must be there, and every row must hold a finite number under each name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadRecord(f"{path}: {error.strerror or error}") from None
    rows = [line.split() for line in text.split("\n") if line.strip()]
    header = [name.lower() for name in rows[0]] if rows else []
    missing = [name for name in (scale, *names) if name not in header]
    if missing or header[0] != scale:
        raise BadRecord(f"{path}: columns are {' '.join(header) or 'nothing'}, without {scale} first and "
                        f"{' '.join(names)}")
    if len(rows) - 1 < least:
        raise BadRecord(f"{path}: {len(rows) - 1} rows, fewer than {least}")

    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise BadRecord(f"{path}:{number}: {len(row)} values under {len(header)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise BadRecord(f"{path}:{number}: not a number in {' '.join(row)}") from None
        if not all(map(math.isfinite, values)):
            raise BadRecord(f"{path}:{number}: value not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    if any(later <= earlier for earlier, later in zip(columns[scale], columns[scale][1:])):
        raise BadRecord(f"{path}: {scale} is not rising")
    return columns


def column(record, name):
    for key in (name, f"v({name})"):
        if key in record:
            return record[key]
    raise BadRecord(f"no column {name} (only {', '.join(record)})")


def crossings(time, signal, level, rising=True):
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1] - level, signal[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def mean_between(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise BadRecord(f"window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the record, "
                        f"{time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    area, points = 0.0, list(zip(time, signal))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        slope = (v1 - v0) / (t1 - t0)
        area += (high - low) * (v0 + slope * ((low + high) / 2 - t0))
    return area / (stop - start)


def settled_at(time, signal, target, band):
    """The time after which the signal stays within target times (1 +- band)."""
    low, high = target * (1 - band), target * (1 + band)
    last = None
    for index in range(len(time) - 1, -1, -1):
        if not low <= signal[index] <= high:
            last = index
            break
    if last is None:
        return time[0]
    if last == len(time) - 1:
        raise BadRecord("the signal is outside its band at the end of the record")
    edge = high if signal[last] > high else low
    t0, t1, v0, v1 = time[last], time[last + 1], signal[last], signal[last + 1]
    return t0 + (edge - v0) / (v1 - v0) * (t1 - t0)


def after_done(time, signal, done):
    return mean_between(time, signal, done + AFTER_DONE[0], done + AFTER_DONE[1])


def figures(record):
    time = record["time"]
    vout = column(record, "vout")
    half = max(column(record, "vin")) / 2
    reset = crossings(time, column(record, "rst_n"), half)
    clock = crossings(time, column(record, "clk"), half)
    if len(reset) != 1:
        raise BadRecord(f"rst_n rises {len(reset)} times")
    strobe = [edge for edge in crossings(time, column(record, "cal_clk"), half) if edge > reset[0]]
    done = [edge for edge in crossings(time, column(record, "done"), half) if edge > reset[0]]
    if len(done) != 1:
        raise BadRecord(f"done rises {len(done)} times after reset release, not once")
    if column(record, "done")[-1] <= half:
        raise BadRecord("done is low at the end of the record")
    calibrated = after_done(time, vout, done[0])
    supply_current = after_done(time, column(record, "i(vsupply)"), done[0])
    load_current = after_done(time, column(record, "i(vload_sense)"), done[0])
    if len(strobe) != 5:
        raise BadRecord(f"cal_clk rises {len(strobe)} times after reset release, not 5")

    # trim4 is the msb
    bus = [column(record, f"trim{bit}") for bit in range(5)]
    codes = [sum(1 << bit for bit, level in enumerate(levels) if level > half) for levels in zip(*bus)]
    search = sorted({code for t, code in zip(time, codes) if reset[0] <= t <= done[0]})
    if len(search) < 2:
        raise BadRecord(f"the trim code never moves between reset release and done (codes {search})")

    periods = [later - earlier for earlier, later in zip(clock, clock[1:])]
    if len(periods) < 4:
        raise BadRecord("fewer than five clock edges")
    period = sorted(periods)[len(periods) // 2]
    settled = settled_at(time, vout, calibrated, BAND)
    if settled < reset[0]:
        raise BadRecord(f"vout settles at {settled * 1e6:.3f} us, before reset release at {reset[0] * 1e6:.3f} us")
    cycles = math.ceil((settled - reset[0]) / period - 1e-9)
    first = strobe[0]
    untrimmed = mean_between(time, vout, first - UNTRIMMED_WINDOW, first)

    # fall below the running maximum, up to the first comparison
    peak, fall = vout[0], 0.0
    for t, value in zip(time, vout):
        if t > first:
            break
        peak = max(peak, value)
        fall = max(fall, peak - value)

    return {
        "vout_cal": calibrated,
        "iq_ua": (-supply_current - load_current) * 1e6,
        "cal_cycles": cycles,
        "settle_us": (settled - reset[0]) * 1e6,
        "untrimmed_error_pct": (untrimmed - NOMINAL) / NOMINAL * 100,
        "final_code": codes[-1],
        "startup_fall_mv": fall * 1e3,
    }


def reset_figures(record):
    """Calibrated output after each search of the reset_cycle record, each rise of done after a rise of rst_n."""
    time = record["time"]
    half = max(column(record, "rst_n")) / 2
    releases = crossings(time, column(record, "rst_n"), half)
    done = crossings(time, column(record, "done"), half)
    if len(releases) != 2 or len(done) != 2:
        raise BadRecord(f"rst_n rises {len(releases)} times and done {len(done)} times, not twice each")
    if not releases[0] < done[0] < releases[1] < done[1]:
        raise BadRecord("done does not rise once after each release of rst_n")
    vout = column(record, "vout")
    return {
        "vout_cal_first": after_done(time, vout, done[0]),
        "vout_cal_second": after_done(time, vout, done[1]),
        "first_done_us": done[0] * 1e6,
        "second_done_us": done[1] * 1e6,
    }


def report(program, compute):
    """Print the figures as name = value, or the record's fault on stderr with exit status 1."""
    try:
        found = compute()
    except (BadRecord, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata output with one time column and named vectors")
    parser.add_argument("--reset-cycle", action="store_true", help="the record is the reset_cycle bench's")
    args = parser.parse_args(argv)
    measure = reset_figures if args.reset_cycle else figures
    return report("startup_figures", lambda: measure(read_record(args.record)))


if __name__ == "__main__":
    sys.exit(main())
