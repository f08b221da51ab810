#!/usr/bin/env python3
"""Draw the datasheet's curves from the records of the load_step, loop_gain, psrr and trim_sweep benches."""

import argparse
import math
import sys
from pathlib import Path

import startup_figures as figures
from startup_figures import BadRecord, mean_between

CORNER = "tt_1p20V_25C"
SOURCE = "extracted core"
LOADS = (("100u", "0.1 mA"), ("5m", "5 mA"))
REFERENCE = 0.75
CODES = 32
PLOTTED_HZ = 1e8

# trim sweep, pin levels as shares of the highest pin voltage
LOGIC_LOW = 0.3
LOGIC_HIGH = 0.7
PLATEAU_LEAST = 1e-6
WINDOW_SHARE = 0.2
SETTLED_V = 0.3e-3


def read_record(path, scale, names, least=10):
    record = figures.read_record(path, scale, names, least)
    return {name: record[name] for name in (scale, *names)}


def interpolate(scale, values, point):
    for index in range(1, len(scale)):
        if scale[index - 1] <= point <= scale[index]:
            share = (point - scale[index - 1]) / (scale[index] - scale[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise BadRecord(f"{point:g} lies outside the record ({scale[0]:g} to {scale[-1]:g})")


def read_load_step(path):
    record = read_record(path, "time", ["v(vout)", "@bload[i]"])
    current = record["@bload[i]"]
    if min(current) <= 0:
        raise BadRecord(f"{path}: load current not positive, so a column or its sign is wrong")
    if max(current) < 10 * min(current):
        raise BadRecord(f"{path}: no load step in the record")
    return {
        "time_us": [t * 1e6 for t in record["time"]],
        "vout": record["v(vout)"],
        "load_ma": [i * 1e3 for i in current],
    }


def read_loop_gain(path):
    record = read_record(path, "frequency", ["loop_mag", "loop_phase"])
    frequency, magnitude, phase = record["frequency"], record["loop_mag"], record["loop_phase"]
    if min(magnitude) <= 0:
        raise BadRecord(f"{path}: loop gain magnitude not positive")

    # interpolated linearly in frequency, as ngspice's meas does, so that the margin
    # agrees with the figure that the bench prints
    crossover = None
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 1 >= magnitude[index]:
            share = (magnitude[index - 1] - 1) / (magnitude[index - 1] - magnitude[index])
            crossover = frequency[index - 1] + share * (frequency[index] - frequency[index - 1])
            break
    if crossover is None:
        raise BadRecord(f"{path}: the loop gain never falls through 1")

    return {
        "frequency": frequency,
        "gain_db": [20 * math.log10(m) for m in magnitude],
        "phase_deg": phase,
        "crossover_hz": crossover,
        "margin_deg": 180 + interpolate(frequency, phase, crossover),
    }


def read_psrr(path):
    record = read_record(path, "frequency", ["psrr_db"])
    frequency, psrr = record["frequency"], record["psrr_db"]
    try:
        points = {point: interpolate(frequency, psrr, point) for point in (1e3, 1e6)}
    except BadRecord as error:
        raise BadRecord(f"{path}: {error}") from None
    return {"frequency": frequency, "psrr_db": psrr, "points": points}


def decode(pins, high, index):
    code = 0
    for bit, pin in enumerate(pins):
        share = pin[index] / high
        if LOGIC_LOW < share < LOGIC_HIGH:
            return None
        if share >= LOGIC_HIGH:
            code += 1 << bit
    return code


def read_trim_sweep(path):
    names = ["v(vout)"] + [f"v(trim{bit})" for bit in range(5)]
    record = read_record(path, "time", names)
    time, vout = record["time"], record["v(vout)"]
    pins = [record[f"v(trim{bit})"] for bit in range(5)]
    high = max(max(pin) for pin in pins)
    if high <= 0:
        raise BadRecord(f"{path}: the trim pins never rise")

    # glitch codes while the bits switch are far shorter than a plateau
    runs = []
    for index in range(len(time)):
        code = decode(pins, high, index)
        if runs and runs[-1][0] == code:
            runs[-1][2] = index
        else:
            runs.append([code, index, index])
    plateaus = [
        (code, time[first], time[last])
        for code, first, last in runs
        if code is not None and time[last] - time[first] >= PLATEAU_LEAST
    ]
    codes = [code for code, _, _ in plateaus]
    if codes != list(range(CODES)):
        raise BadRecord(f"{path}: codes run {' '.join(map(str, codes)) or 'nowhere'}, not 0 to {CODES - 1} in order")

    levels = []
    for code, start, stop in plateaus:
        window = (stop - start) * WINDOW_SHARE
        level = mean_between(time, vout, stop - window, stop)
        earlier = mean_between(time, vout, stop - 2 * window, stop - window)
        if abs(level - earlier) > SETTLED_V:
            raise BadRecord(f"{path}: vout still moves by {(level - earlier) * 1e3:.2f} mV at the end of code {code}")
        levels.append(level)
    return {"codes": codes, "vout": levels}


def divider_output(code):
    return REFERENCE * 16 / (14 + (32 - code) / 16)


def run_folder(runs, bench, folder):
    return Path(runs) / bench / "spec" / bench / folder


def read_all(runs, corner):
    readers = {
        "load_step": lambda: read_load_step(run_folder(runs, "load_step", corner) / "load_step.dat"),
        "loop_gain": lambda: {
            label: read_loop_gain(run_folder(runs, "loop_gain", f"{corner}_iload_{load}") / "loop_gain.dat")
            for load, label in LOADS
        },
        "psrr": lambda: read_psrr(run_folder(runs, "psrr", corner) / "psrr.dat"),
        "trim_sweep": lambda: read_trim_sweep(run_folder(runs, "trim_sweep", corner) / "trim_sweep.dat"),
        "model": lambda: {
            form: read_load_step(run_folder(runs, "model", corner) / f"load_step_{form}.dat")
            for form in ("model", "transistors")
        },
    }
    records, failures = {}, []
    for bench, reader in readers.items():
        try:
            records[bench] = reader()
        except BadRecord as error:
            failures.append(str(error))
    return records, failures


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return plt


def title(bench, corner):
    return f"{bench} bench, {corner}, {SOURCE}"


def draw_load_step(plt, record, corner, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    top.plot(record["time_us"], record["vout"], color="C0")
    top.set_ylabel("vout (V)")
    top.set_title(title("load_step", corner))
    bottom.plot(record["time_us"], record["load_ma"], color="C2")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


def draw_model_step(plt, records, corner, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for form, color, label in (("transistors", "C0", "transistors, extracted core"), ("model", "C3", "model")):
        axis.plot(records[form]["time_us"], records[form]["vout"], color=color, label=label)
    axis.set_xlim(1.5, 4.0)
    shown = [v for form in records.values() for t, v in zip(form["time_us"], form["vout"]) if 1.5 <= t <= 4.0]
    axis.set_ylim(min(shown) - 0.02, max(shown) + 0.02)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(f"model bench, {corner}, load step 0.1 to 5 mA in 100 ns")
    axis.legend(loc="lower right")
    axis.grid(alpha=0.3)
    save(figure, output)


def draw_loop_gain(plt, records, corner, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    gains, phases = [], []
    for (label, record), color in zip(records.items(), ("C0", "C3")):
        legend = f"{label}: crossover {record['crossover_hz'] / 1e6:.3g} MHz, margin {record['margin_deg']:.1f} deg"
        top.semilogx(record["frequency"], record["gain_db"], color=color, label=legend)
        bottom.semilogx(record["frequency"], record["phase_deg"], color=color)
        top.plot([record["crossover_hz"]], [0], "o", color=color, markersize=4)
        shown = [index for index, f in enumerate(record["frequency"]) if f <= PLOTTED_HZ]
        gains += [record["gain_db"][index] for index in shown]
        phases += [record["phase_deg"][index] for index in shown]
    top.axhline(0, color="0.4", linewidth=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(min(gains) - 10, max(gains) + 10)
    top.set_title(title("loop_gain", corner))
    top.legend(loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(min(record["frequency"][0] for record in records.values()), PLOTTED_HZ)
    bottom.set_ylim(min(phases) - 20, max(phases) + 20)
    bottom.set_yticks(range(90 * math.ceil(min(phases) / 90), 1, 90))
    for axis in (top, bottom):
        axis.grid(alpha=0.3, which="both")
    save(figure, output)


def draw_psrr(plt, record, corner, output):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    axis.semilogx(record["frequency"], record["psrr_db"], color="C0")
    for point, value in record["points"].items():
        axis.plot([point], [value], "o", color="C3", markersize=4)
        axis.annotate(f"{value:.1f} dB", (point, value), textcoords="offset points", xytext=(6, 6))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR at 5 mA (dB)")
    axis.set_title(title("psrr", corner))
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


def draw_trim_code(plt, record, corner, output):
    codes, vout = record["codes"], record["vout"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=[3, 1])
    top.plot(codes, [divider_output(code) for code in codes], color="0.6", label="divider ratio, 0.75 V reference")
    top.plot(codes, vout, "o", color="C0", markersize=3, label="vout at 0.1 mA")
    top.set_ylabel("vout (V)")
    top.set_title(title("trim_sweep", corner))
    top.legend(loc="upper left")
    steps = [(later - earlier) * 1e3 for earlier, later in zip(vout, vout[1:])]
    bottom.plot(codes[1:], steps, "o", color="C0", markersize=3)
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("trim code")
    bottom.set_xticks(range(0, CODES, 4))
    bottom.set_ylim(0, max(steps) * 1.3)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    save(figure, output)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds a signoff run folder for each bench, named after it")
    parser.add_argument("doc", help="folder for the figures")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    # every record is read before any figure is drawn, so a bad one leaves the old figures in place
    records, failures = read_all(args.runs, args.corner)
    if failures:
        for failure in failures:
            print(f"plot_datasheet: {failure}", file=sys.stderr)
        return 1

    plt = pyplot()
    doc = Path(args.doc)
    suffix = args.corner.split("_")[0]
    draw_load_step(plt, records["load_step"], args.corner, doc / f"load_step_{suffix}.png")
    draw_loop_gain(plt, records["loop_gain"], args.corner, doc / f"loop_gain_{suffix}.png")
    draw_psrr(plt, records["psrr"], args.corner, doc / f"psrr_{suffix}.png")
    draw_trim_code(plt, records["trim_sweep"], args.corner, doc / f"trim_code_{suffix}.png")
    draw_model_step(plt, records["model"], args.corner, doc / f"load_step_model_{suffix}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
