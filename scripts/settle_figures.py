#!/usr/bin/env python3
"""Settling of vout, the calibration tap and the preamp in the trim_settle record: after the supply ramp,
after cal_en rises and after each trim step, each to within a tenth of a step."""

import argparse
import sys

from startup_figures import BadRecord, column, crossings, mean_between, read_record, report

FRACTION = 0.1
FINAL_WINDOW = 200e-9

# the final value is read clear of the next event's edge, which starts before its midpoint
GUARD = 20e-9
DRIFT_WINDOW = 500e-9
SAME_EDGE = 20e-9
PROBE = 50e-9
RAMP_END = 0.999

# the search strobes the comparator two clock cycles after each trim step
STROBE_DELAY = 2e-6
SIGNALS = ("vout", "tap", "preamp")
BITS = {"v(trim4)": 16, "v(trim3)": 8, "v(trim0)": 1}


def final_value(time, signal, stop):
    return mean_between(time, signal, stop - GUARD - FINAL_WINDOW, stop - GUARD)


def settle_time(time, signal, start, stop, final, band):
    """Time after start from which the signal stays within band of final until stop. The final value
    is read at the segment's end, so a signal still drifting there by a quarter of its band fails."""
    tail = [value for t, value in zip(time, signal) if stop - DRIFT_WINDOW <= t < stop]
    if max(tail) - min(tail) > band / 4:
        raise BadRecord(f"the signal drifts by {(max(tail) - min(tail)) * 1e3:.3g} mV in the "
                        f"{DRIFT_WINDOW * 1e9:g} ns before {stop * 1e6:.3f} us")
    last = None
    for index, t in enumerate(time):
        if start <= t < stop and abs(signal[index] - final) > band:
            last = index
    if last is None:
        return 0.0
    after = last + 1
    if after >= len(time) or time[after] >= stop:
        raise BadRecord(f"outside its band at {time[last] * 1e6:.3f} us, the end of its segment")
    edge = final + band if signal[last] > final else final - band
    v0, v1 = signal[last], signal[after]
    share = (edge - v0) / (v1 - v0) if v1 != v0 else 0.0
    return time[last] + share * (time[after] - time[last]) - start


def value_at(time, signal, when):
    for t, value in zip(time, signal):
        if t >= when:
            return value
    raise BadRecord(f"the record ends before {when * 1e6:.3f} us")


def code_at(record, when, half):
    return sum(weight for name, weight in BITS.items() if value_at(record["time"], record[name], when) > half)


def code_steps(record, half):
    """Times of the trim steps, with the codes before and after, joining bits that switch together."""
    time = record["time"]
    edges = sorted(edge for name in BITS for rising in (True, False)
                   for edge in crossings(time, record[name], half, rising))
    steps = []
    for edge in edges:
        if steps and edge - steps[-1] < SAME_EDGE:
            continue
        steps.append(edge)
    return [(edge, code_at(record, edge - PROBE, half), code_at(record, edge + PROBE, half)) for edge in steps]


def figures(record):
    time = record["time"]
    end = time[-1]
    half = max(record["v(cal_en)"]) / 2
    signals = {name: column(record, name) for name in SIGNALS}

    enable = crossings(time, record["v(cal_en)"], half)
    if len(enable) != 1:
        raise BadRecord(f"cal_en rises {len(enable)} times, not once")
    enabled = enable[0]
    steps = [step for step in code_steps(record, half) if step[0] > enabled]
    if len(steps) < 2:
        raise BadRecord(f"{len(steps)} trim steps after cal_en, fewer than two")
    if any(before == after for _, before, after in steps):
        raise BadRecord("a trim bit switched without changing the code")
    starts = [enabled] + [edge for edge, _, _ in steps]
    stops = starts[1:] + [end]
    finals = {name: [final_value(time, signal, stop) for stop in stops] for name, signal in signals.items()}

    # the band after cal_en and after the ramp is a tenth of the signal's own one-code step
    unit = {name: [] for name in SIGNALS}
    residuals = []
    found = {}
    for index, (edge, before, after) in enumerate(steps, 1):
        for name in SIGNALS:
            step = finals[name][index] - finals[name][index - 1]
            if abs(after - before) == 1:
                unit[name].append(abs(step))
            if name == "preamp" and abs(after - before) != 1:
                continue
            settled = settle_time(time, signals[name], edge, stops[index], finals[name][index], FRACTION * abs(step))
            found[f"{name}_{before}_{after}_ns"] = settled * 1e9
            left = value_at(time, signals[name], edge + STROBE_DELAY) - finals[name][index]
            residuals.append(abs(left / step))
    if not all(unit.values()):
        raise BadRecord("no one-code step to set the bands from")
    band = {name: FRACTION * min(steps_of) for name, steps_of in unit.items()}
    for name in SIGNALS:
        settled = settle_time(time, signals[name], enabled, stops[0], finals[name][0], band[name])
        found[f"enable_{name}_ns"] = settled * 1e9

    supply = record["v(vin)"]
    ramp_end = next(t for t, value in zip(time, supply) if value >= RAMP_END * max(supply))
    if ramp_end >= enabled:
        raise BadRecord("the supply ramp ends after cal_en")
    quiet = final_value(time, signals["vout"], enabled)
    found["ramp_vout_ns"] = settle_time(time, signals["vout"], ramp_end, enabled, quiet, band["vout"]) * 1e9

    found["trial_settle_ns"] = max(value for name, value in found.items() if name.startswith(("vout_", "tap_")))
    found["preamp_trial_ns"] = max(value for name, value in found.items() if name.startswith("preamp_"))
    found["strobe_residual_pct"] = max(residuals) * 100
    found["enable_settle_ns"] = max(found[f"enable_{name}_ns"] for name in SIGNALS)
    found["lsb_vout_mv"] = min(unit["vout"]) * 1e3
    found["preamp_gain"] = min(unit["preamp"]) / max(unit["tap"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata output with time, vout, tap, preamp, vin, cal_en and the switched trim bits")
    args = parser.parse_args(argv)
    names = ("v(vout)", "tap", "preamp", "v(vin)", "v(cal_en)", *BITS)
    return report("settle_figures", lambda: figures(read_record(args.record, names=names)))


if __name__ == "__main__":
    sys.exit(main())
