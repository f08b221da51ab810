#!/usr/bin/env python3
"""Characterise the drawn blocks at one corner, set the regulator model from them, and compare load steps."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from startup_figures import BadRecord, read_record

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
LOAD_STEP = ROOT / "benches" / "load_step.sp"
REGULATOR = ROOT / "ip" / "regulator.spice"

BOLTZMANN_OVER_CHARGE = 8.617333e-5
VREF = 0.75
VOUT_HELD = 0.8
VOUT_LOW = 0.65
LIGHT_LOAD = 1e-4
HEAVY_LOAD = 5e-3

# fit grids
SLOPES = np.arange(1.0, 2.0, 0.01)
THRESHOLDS = np.arange(0.0, 1.0, 0.002)
REPLICA_RATIOS = np.exp(np.linspace(math.log(10), math.log(1000), 400))
REPLICA_CAPS = np.exp(np.linspace(math.log(5e-6), math.log(1e-3), 300))

# rms error of the log current above which a law is taken not to hold, about twice what the
# inversion laws and the rounder tanh of the replica cap leave on their sweeps
LAW_RMS_LIMIT = 0.03
CAP_RMS_LIMIT = 0.1

# the sense diode's drain is its gate, so at a few Ut it leaves saturation and bends away from the
# inversion law (exp(-4), or 2%, at 4 Ut)
SATURATED_UT = 4


class BenchError(Exception):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name, as arrays."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no such record")
    try:
        header = path.read_text().split("\n", 1)[0].split()
        record = read_record(path, header[0].lower() if header else "", names)
    except BadRecord as error:
        raise BenchError(str(error)) from None
    return {name: np.array(values) for name, values in record.items()}


def read_echoes(log, wanted):
    """Values echoed as 'point name value'; every wanted (point, name) must be there once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and (fields[0], fields[1]) in wanted:
            key = (fields[0], fields[1])
            if key in found:
                raise BenchError(f"{Path(log).name}: {key[0]} {key[1]} echoed twice")
            try:
                found[key] = float(fields[2])
            except ValueError:
                raise BenchError(f"{Path(log).name}: {key[0]} {key[1]} is {fields[2]!r}") from None
    missing = [f"{point} {name}" for point, name in wanted if (point, name) not in found]
    if missing:
        raise BenchError(f"{Path(log).name}: nothing echoed for {', '.join(missing)}")
    return found


def crossing(x, y, level):
    """First x at which y reaches level, interpolated; y may rise or fall."""
    above = y >= level
    if above[0]:
        changes = np.nonzero(~above)[0]
    else:
        changes = np.nonzero(above)[0]
    if len(changes) == 0:
        raise BenchError(f"the curve never reaches {level:g}")
    index = changes[0]
    x0, x1, y0, y1 = x[index - 1], x[index], y[index - 1], y[index]
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def check_interior(what, picks):
    """A best point on the edge of its grid may only be the nearest to an optimum beyond it, so the fit fails."""
    for name, (grid, index) in picks.items():
        if len(grid) > 1 and index in (0, len(grid) - 1):
            raise BenchError(f"the {what} fit is clipped: {name} = {grid[index]:.4g} is at the edge of "
                             f"its grid, {grid[0]:.4g} to {grid[-1]:.4g}")


def check_rms(what, rms, limit):
    if not rms <= limit:
        raise BenchError(f"the {what} fit misses its sweep by {rms:.3g} rms in log current, over its bound of {limit}")


def fit_inversion(what, drive, current, ut, thetas=(0.0,)):
    """Least-squares fit in log current of i = i_spec * f**2 / (1 + theta * f), f = ln(1 + exp((drive - vt) / 2nUt))."""
    logarithm = np.log(current)
    best = None
    for slope_index, n in enumerate(SLOPES):
        inversion = np.log1p(np.exp((drive[None, :] - THRESHOLDS[:, None]) / (2 * n * ut)))
        for theta_index, theta in enumerate(thetas):
            shape = np.log(inversion ** 2 / (1 + theta * inversion))
            offset = np.mean(logarithm[None, :] - shape, axis=1)
            error = np.sum((logarithm[None, :] - shape - offset[:, None]) ** 2, axis=1)
            index = int(np.argmin(error))
            if best is None or error[index] < best[0]:
                best = (error[index], slope_index, index, theta_index, offset[index])
    error, slope_index, threshold_index, theta_index, offset = best
    check_interior(what, {"n": (SLOPES, slope_index), "threshold": (THRESHOLDS, threshold_index),
                          "theta": (thetas, theta_index)})
    rms = math.sqrt(error / len(drive))
    check_rms(what, rms, LAW_RMS_LIMIT)
    return {"i_spec": math.exp(offset), "v_threshold": float(THRESHOLDS[threshold_index]),
            "n": float(SLOPES[slope_index]), "theta": float(thetas[theta_index]), "fit_rms": rms}


def fit_pass(gate, current_high, current_low, vdd, ut):
    """Pass law with mobility reduction and an Early voltage, from drain currents at vout 0.8 V and 0.65 V."""
    usable = (current_high > 10e-6) & (current_high < 15e-3)
    if usable.sum() < 20:
        raise BenchError("the pass sweep has fewer than 20 points between 10 uA and 15 mA")
    ratio = np.median(current_low[usable] / current_high[usable])
    drain_high, drain_low = vdd - VOUT_HELD, vdd - VOUT_LOW
    if ratio <= 1:
        raise BenchError(f"the pass current does not rise with its drain voltage (ratio {ratio:.4f})")
    v_early = (drain_low - ratio * drain_high) / (ratio - 1)
    fitted = fit_inversion("pass", vdd - gate[usable], current_high[usable] / (1 + drain_high / v_early), ut,
                           thetas=np.arange(0.0, 2.0, 0.04))
    return {"i_spec": fitted["i_spec"], "v_threshold": fitted["v_threshold"], "n_pass": fitted["n"],
            "theta": fitted["theta"], "v_early": v_early, "fit_rms": fitted["fit_rms"]}


def fit_diode(voltage, current, ut):
    """Law of the sense diode that the replica current flows into, between 0.3 and 100 uA."""
    # kept to saturation rather than given a wider grid, because fast and hot the lowest currents
    # sit below 1 Ut, where no inversion law holds and n was clipped at 1.00
    usable = (current > 0.3e-6) & (current < 100e-6) & (voltage >= SATURATED_UT * ut)
    if usable.sum() < 10:
        raise BenchError(f"the boost sweep has fewer than 10 points between 0.3 and 100 uA "
                         f"at {SATURATED_UT} Ut or more")
    fitted = fit_inversion("diode", voltage[usable], current[usable], ut)
    return {"i_diode": fitted["i_spec"], "v_diode": fitted["v_threshold"], "n_diode": fitted["n"]}


def fit_replica(current_pass, current_sense):
    """Replica ratio and current cap, sense = cap * tanh(channel / (ratio * cap)), against the pass channel current."""
    usable = (current_pass > 20e-6) & (current_pass < 8e-3) & (current_sense > 0)
    if usable.sum() < 10:
        raise BenchError("the replica sweep has fewer than 10 points between 20 uA and 8 mA")
    passing, sensed = current_pass[usable], np.log(current_sense[usable])
    caps = REPLICA_CAPS[:, None]
    best = None
    for ratio_index, ratio in enumerate(REPLICA_RATIOS):
        error = np.sum((np.log(caps * np.tanh(passing[None, :] / (ratio * caps))) - sensed[None, :]) ** 2, axis=1)
        cap_index = int(np.argmin(error))
        if best is None or error[cap_index] < best[0]:
            best = (error[cap_index], ratio_index, cap_index)
    error, ratio_index, cap_index = best
    check_interior("replica", {"ratio": (REPLICA_RATIOS, ratio_index), "cap": (REPLICA_CAPS, cap_index)})
    check_rms("replica", math.sqrt(error / len(passing)), CAP_RMS_LIMIT)
    return {"n_replica": float(REPLICA_RATIOS[ratio_index]), "i_cap": float(REPLICA_CAPS[cap_index])}


def fit_boost(current_sense, current_tail, sense_heavy):
    """Base tail and boost gain, tail = base + k * sense, up to a fifth above the heavy-load sense current."""
    usable = current_sense <= 1.2 * sense_heavy
    if usable.sum() < 5:
        raise BenchError("the boost sweep has fewer than 5 points up to the heavy-load sense current")
    slope, intercept = np.polyfit(current_sense[usable], current_tail[usable], 1)
    if slope <= 0 or intercept <= 0:
        raise BenchError(f"the tail does not grow with the sense current (k {slope:.3g}, base {intercept:.3g} A)")
    return {"k_boost": slope, "i_base": intercept}


def replica_figures(current_pass, current_sense, current_tail):
    """Pass-to-sense ratio at the light and heavy loads, tail at light load and the largest sense current."""
    order = np.argsort(current_pass)
    passing, sensed, tail = current_pass[order], current_sense[order], current_tail[order]
    if len(passing) < 10 or not passing[0] <= LIGHT_LOAD < HEAVY_LOAD <= passing[-1]:
        raise BenchError("the replica sweep does not span 0.1 to 5 mA of pass current")
    if np.any(sensed <= 0):
        raise BenchError("the replica sweep has a sense current of zero or less")
    sense_light, sense_heavy = np.interp([LIGHT_LOAD, HEAVY_LOAD], passing, sensed)
    return {"pass_to_sense_light": LIGHT_LOAD / sense_light, "pass_to_sense_heavy": HEAVY_LOAD / sense_heavy,
            "tail_light_ua": 1e6 * float(np.interp(LIGHT_LOAD, passing, tail)),
            "sense_max_ua": 1e6 * float(np.max(sensed))}


def settling_time(time, value, start, fraction=1 - math.exp(-1)):
    """Time from start until value has gone the given fraction of its way to the final value."""
    before = value[time <= start]
    if len(before) == 0:
        raise BenchError("the record begins after the step")
    initial, final = before[-1], value[-1]
    if abs(final - initial) < 1e-12:
        raise BenchError("the record does not move after the step")
    after = time > start
    return crossing(time[after], value[after], initial + fraction * (final - initial)) - start


def mirror_law(light, heavy):
    """Mirror time constant at the light current and its power law, from (current, time constant) at two tails."""
    (current_light, tau_light), (current_heavy, tau_heavy) = light, heavy
    if min(current_light, current_heavy, tau_light, tau_heavy) <= 0 or current_heavy <= current_light:
        raise BenchError("the mirror currents or time constants are not positive and rising")
    return tau_light, math.log(tau_light / tau_heavy) / math.log(current_heavy / current_light)


def fit_ota(difference, current, balance, ut):
    """Slope factor of the tanh, from the saturated current at both ends and the slope at balance."""
    saturated = 0.5 * (abs(current[0]) + abs(current[-1]))
    near = np.abs(difference - balance) <= 0.003
    if near.sum() < 3:
        raise BenchError("the ota sweep has fewer than 3 points within 3 mV of balance")
    slope = -np.polyfit(difference[near], current[near], 1)[0]
    if slope <= 0:
        raise BenchError("the ota output current does not fall as fb rises")
    return {"n_ota": saturated / (2 * ut * slope), "gm": slope, "i_saturated": saturated}


def output_room(voltage, current, supply):
    """Distance from the rail at which the saturated output current has fallen to tanh(1) of its mid-range value."""
    magnitude = np.abs(current)
    middle = np.interp(supply / 2, voltage, magnitude)
    if middle <= 0:
        raise BenchError("the ota gives no current at mid-range")
    level = math.tanh(1) * middle
    low, high = voltage < supply / 2, voltage > supply / 2
    if magnitude[0] < magnitude[-1]:
        # sinking: the current fails towards vss
        return crossing(voltage[low][::-1], magnitude[low][::-1], level)
    return supply - crossing(voltage[high], magnitude[high], level)


def droop_error_pct(droop_model, droop_circuit):
    if droop_circuit <= 0 or droop_model <= 0:
        raise BenchError(f"a droop is not positive (model {droop_model:g} V, transistors {droop_circuit:g} V)")
    return 100 * abs(droop_model - droop_circuit) / droop_circuit


def run_deck(deck, folder):
    log = folder / (Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in log.read_text().splitlines()
              if re.match(r"\s*(Error|ERROR)\b", line) or "simulation(s) aborted" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"{Path(deck).name} failed: {(errors or ['exit ' + str(done.returncode)])[0].strip()}")
    return log


def strip_includes(text):
    """A deck or netlist without its own includes, libraries and supply parameter, for the header and cells."""
    kept = [line for line in text.splitlines()
            if not re.match(r"\s*\.(include|lib)\b", line, re.IGNORECASE)
            and not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    return "\n".join(kept) + "\n"


def load_step_decks(folder):
    """The load_step bench in two forms, on the transistors and on the model, with nothing else changed."""
    text = LOAD_STEP.read_text()
    lines = text.splitlines()
    title, body = lines[0], strip_includes("\n".join(lines[1:]))
    instances = [line for line in body.splitlines() if line.startswith("xregulator ")]
    if len(instances) != 1:
        raise BenchError("benches/load_step.sp has no single xregulator line")
    common = ".include header.spice\n.include fixtures.spice\n"
    (folder / "fixtures.spice").write_text((ROOT / "benches" / "fixtures.spice").read_text())
    (folder / "regulator.spice").write_text(strip_includes(REGULATOR.read_text()))
    circuit = f"{title}, transistors\n{common}.include cells.spice\n.include regulator.spice\n{body}"
    model_line = ("nregulator vin 0 vout vref trim0 trim1 trim2 trim3 trim4 cal_tap regulator_card\n"
                  "rtap cal_tap 0 1g")
    model = f"{title}, model\n{common}.include card.spice\n{body.replace(instances[0], model_line)}"
    (folder / "step_circuit.sp").write_text(circuit)
    (folder / "step_model.sp").write_text(model)
    return folder / "step_circuit.sp", folder / "step_model.sp"


def keep_record(folder, name):
    """Both forms of the load step write load_step.dat, so each is renamed before the next runs."""
    record = folder / "load_step.dat"
    if not record.is_file():
        raise BenchError(f"the load step wrote no record for {name}")
    record.rename(folder / name)


def droop_of(log):
    for line in Path(log).read_text().splitlines():
        match = re.match(r"\s*droop_v\s*=\s*(\S+)", line)
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise BenchError(f"{Path(log).name}: droop_v is {match.group(1)!r}") from None
    raise BenchError(f"{Path(log).name}: no droop_v printed")


def characterise(folder, vdd, temp):
    ut = thermal_voltage(temp)
    card = {}

    # pass device
    log = run_deck(DECKS / "pass.sp", folder)
    echoes = read_echoes(log, [(point, name) for point in ("light", "heavy")
                               for name in ("c_gate_low", "c_gate_high", "g_gate_high", "c_gate_drain")]
                         + [("all", "vg_light")])
    high = read_table(folder / "pass_dc.dat", ["ipass"])
    low = read_table(folder / "pass_dc_low.dat", ["ipass"])
    fitted = fit_pass(high["v-sweep"], high["ipass"], low["ipass"], vdd, ut)
    card.update({key: fitted[key] for key in ("i_spec", "v_threshold", "n_pass", "theta", "v_early")})
    card["r_c"] = 1 / echoes[("light", "g_gate_high")]
    card["c_c"] = echoes[("light", "c_gate_low")] - echoes[("light", "c_gate_high")]
    card["c_gd"] = 0.5 * (echoes[("light", "c_gate_drain")] + echoes[("heavy", "c_gate_drain")])
    card["c_gs"] = 0.5 * (echoes[("light", "c_gate_high")] + echoes[("heavy", "c_gate_high")]) - card["c_gd"]
    vg_light = echoes[("all", "vg_light")]

    # replica, cap and boost
    (folder / "params.spice").write_text(f".param vg_light={vg_light}\n")
    log = run_deck(DECKS / "chain.sp", folder)
    chain = read_table(folder / "chain_dc.dat", ["ipass", "isense", "itail", "vboost"])
    order = np.argsort(chain["ipass"])
    sense_heavy = float(np.interp(HEAVY_LOAD, chain["ipass"][order], chain["isense"][order]))
    channel = chain["ipass"] / (1 + (vdd - VOUT_HELD) / card["v_early"])
    card.update(fit_replica(channel, chain["isense"]))
    card.update(fit_boost(chain["isense"], chain["itail"], sense_heavy))
    card.update(fit_diode(chain["vboost"], chain["isense"], ut))
    card["c_boost"] = read_echoes(log, [("light", "c_boost")])[("light", "c_boost")]

    # ota
    log = run_deck(DECKS / "ota.sp", folder)
    echoes = read_echoes(log, [("all", "fb_balance"), ("all", "g_out"), ("all", "c_out")])
    ota = read_table(folder / "ota_dc.dat", ["iout"])
    balance = echoes[("all", "fb_balance")]
    fitted = fit_ota(ota["v-sweep"], ota["iout"], balance, ut)
    card["n_ota"] = fitted["n_ota"]
    card["gain"] = fitted["gm"] / echoes[("all", "g_out")]
    card["v_balance"] = vg_light
    card["ota_offset"] = balance - VREF
    card["c_out"] = echoes[("all", "c_out")]
    for side in ("source", "sink"):
        room = read_table(folder / f"ota_room_{side}.dat", ["iout"])
        card[f"v_room_{side}"] = output_room(room["v-sweep"], room["iout"], vdd)

    # mirror speed, from steps of fb to either side at the base tail and with the heavy-load boost
    card["i_mirror"] = fitted["i_saturated"]
    for side, level in (("sink", balance - 0.1), ("source", balance + 0.1)):
        (folder / "params.spice").write_text(
            f".param vg_light={vg_light} sense_heavy={sense_heavy} fb_balance={balance} fb_step={level}\n")
        run_deck(DECKS / "ota_step.sp", folder)
        points = []
        for load in ("light", "heavy"):
            record = folder / f"ota_step_{load}.dat"
            step = read_table(record, ["iout"])
            record.rename(folder / f"ota_{side}_{load}.dat")
            points.append((abs(step["iout"][-1]), settling_time(step["time"], step["iout"], 100.5e-9)))
        card[f"tau_{side}"], card[f"{side}_exponent"] = mirror_law(*points)

    # dividers
    log = run_deck(DECKS / "divider.sp", folder)
    echoes = read_echoes(log, [("zero", "ratio"), ("zero", "current"), ("full", "ratio"),
                               ("all", "cal_ratio"), ("all", "r_tap")])
    card["ratio_zero"] = echoes[("zero", "ratio")]
    card["ratio_step"] = (echoes[("full", "ratio")] - echoes[("zero", "ratio")]) / 31
    card["r_divider"] = VOUT_HELD / echoes[("zero", "current")]
    card["cal_ratio"] = echoes[("all", "cal_ratio")]
    card["r_tap"] = echoes[("all", "r_tap")]
    return card


def write_card(card, path):
    fields = " ".join(f"{name}={value:.6g}" for name, value in card.items())
    path.write_text(f".model regulator_card regulator_model {fields}\n")


def take_netlists(folder, header, netlist):
    """The corner's header and cells in the folder, under the names that the decks include."""
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: the corner's environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        take_netlists(folder, header, netlist)
        card = characterise(folder, vdd, temp)
        chain = read_table(folder / "chain_dc.dat", ["ipass", "isense", "itail"])
        replica = replica_figures(chain["ipass"], chain["isense"], chain["itail"])
        write_card(card, folder / "card.spice")
        circuit, model = load_step_decks(folder)
        droop_model = droop_of(run_deck(model, folder))
        keep_record(folder, "load_step_model.dat")
        droop_circuit = droop_of(run_deck(circuit, folder))
        keep_record(folder, "load_step_transistors.dat")
        error = droop_error_pct(droop_model, droop_circuit)
    except BenchError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"droop_error_pct = {error:.4g}")
    print(f"droop_model_v = {droop_model:.6g}")
    print(f"droop_transistors_v = {droop_circuit:.6g}")
    print(f"replica_ratio = {card['n_replica']:.4g}")
    for name, value in replica.items():
        print(f"{name} = {value:.4g}")
    print(f"boost_cap_ua = {1e6 * card['i_cap']:.4g}")
    print(f"base_tail_ua = {1e6 * card['i_mirror']:.4g}")
    print(f"boost_node_pf = {1e12 * card['c_boost']:.4g}")
    print(f"sink_tau_ns = {1e9 * card['tau_sink']:.4g}")
    print(f"gate_capacitance_pf = {1e12 * (card['c_gs'] + card['c_gd']):.4g}")
    print(f"miller_pf = {1e12 * card['c_c']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
