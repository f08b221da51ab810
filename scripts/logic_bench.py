#!/usr/bin/env python3
"""Logic bench of sar_trim: the Icarus reset test, then trim searches around the regulator model set from the blocks."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import model_bench

TARGET_VOLTS = 0.8
CODES = 32
DONE_CYCLE = 19
CYCLES_AFTER_DONE = 3

# an offset of 0.8 V / 256 moves the right code by one
OFFSET_PER_CODE = 0.8 / 256
# half-code positions from 1.25 codes below code 0 to 1.25 codes above code 31
POSITIONS = [-1.25 + 0.5 * k for k in range(68)]

TRIM_BITS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
OUTPUTS = TRIM_BITS + ["cal_en", "cal_clk", "done"]
SIGNALS = ["clk", "rst_n", "cal_out"] + OUTPUTS

IVERILOG_FLAGS = ["-g2012", "-Wall"]
TIMESCALE = "+timescale+1ns/1ps\n"


class BenchError(Exception):
    pass


def search_offsets():
    return [0.05 - position * OFFSET_PER_CODE for position in POSITIONS]


# value change dumps

def parse_vcd(text):
    """Return {signal: [(time_ps, value), ...]} from a VCD of one-bit wires."""
    names = {}
    changes = {}
    time_ps = None
    in_header = True
    scale_ps = None
    lines = iter(text.splitlines())

    for line in lines:
        line = line.strip()
        if not line:
            continue

        if in_header:
            if line.startswith("$timescale"):
                match = re.fullmatch(r"\$timescale\s+(1|10|100)\s*(ps|ns|us)\s+\$end", line)
                if not match:
                    raise ValueError(f"unreadable timescale: {line}")
                scale_ps = int(match.group(1)) * {"ps": 1, "ns": 1000, "us": 1000000}[match.group(2)]
            elif line.startswith("$var"):
                fields = line.split()
                if len(fields) != 6 or fields[1] != "wire" or fields[2] != "1" or fields[5] != "$end":
                    raise ValueError(f"unreadable variable: {line}")
                names[fields[3]] = fields[4]
                changes[fields[4]] = []
            elif line.startswith("$enddefinitions"):
                in_header = False
            elif line.startswith(("$date", "$version", "$scope", "$upscope", "$comment")):
                while not line.endswith("$end"):
                    line = next(lines, "$end").strip()
            else:
                raise ValueError(f"unexpected line in the header: {line}")
            continue

        if line in ("$dumpvars", "$end"):
            if time_ps is None and line == "$dumpvars":
                time_ps = 0
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise ValueError(f"unreadable time: {line}")
            if scale_ps is None:
                raise ValueError("no timescale before the first time")
            new_time = int(line[1:]) * scale_ps
            if time_ps is not None and new_time < time_ps:
                raise ValueError(f"time runs backwards at {line}")
            time_ps = new_time
            continue
        if line[0] in "01xzXZ" and line[1:] in names:
            if time_ps is None:
                raise ValueError(f"value change before any time: {line}")
            changes[names[line[1:]]].append((time_ps, line[0].lower()))
            continue
        raise ValueError(f"unreadable line: {line}")

    if in_header:
        raise ValueError("the dump ends inside its header")
    if not names:
        raise ValueError("the dump names no signal")
    return changes


def value_at(changes, time_ps):
    """Value after every change at or before time_ps, or x before the first."""
    value = "x"
    for when, new in changes:
        if when > time_ps:
            break
        value = new
    return value


def rises(changes, after_ps=-1):
    times = []
    previous = "x"
    for when, new in changes:
        if new == "1" and previous != "1" and when > after_ps:
            times.append(when)
        previous = new
    return times


# one search

@dataclass
class SearchRecord:
    reset_values: bool
    unknown_output: bool
    done_cycle: int | None
    final_code: int | None
    held: bool
    cal_en_low: bool


def code_at(signals, time_ps):
    bits = "".join(value_at(signals[name], time_ps) for name in TRIM_BITS)
    return int(bits, 2) if set(bits) <= {"0", "1"} else None


def measure_search(signals):
    missing = [name for name in SIGNALS if name not in signals]
    if missing:
        raise ValueError(f"signals missing from the dump: {' '.join(missing)}")

    releases = rises(signals["rst_n"])
    if len(releases) != 1:
        raise ValueError(f"expected one reset release, found {len(releases)}")
    release = releases[0]
    edges = rises(signals["clk"], release)
    end = max(when for changes in signals.values() for when, _ in changes)

    reset_values = (code_at(signals, release) == 16
                    and all(value_at(signals[name], release) == "0" for name in ("cal_en", "cal_clk", "done")))
    unknown_output = any(value in "xz" for name in OUTPUTS for _, value in signals[name])
    final_code = code_at(signals, end)

    done_rises = rises(signals["done"], release)
    if not done_rises:
        return SearchRecord(reset_values, unknown_output, None, final_code, False, False)
    done_time = done_rises[0]
    if sum(1 for edge in edges if edge > done_time) < CYCLES_AFTER_DONE:
        raise ValueError(f"the record ends less than {CYCLES_AFTER_DONE} cycles after done")

    done_cycle = sum(1 for edge in edges if edge <= done_time)
    held = not any(when > done_time for name in TRIM_BITS + ["done"] for when, _ in signals[name])
    cal_en_low = (value_at(signals["cal_en"], done_time) == "0"
                  and not any(when > done_time for when, _ in signals["cal_en"]))
    return SearchRecord(reset_values, unknown_output, done_cycle, final_code, held, cal_en_low)


def nearest_code(vouts):
    if len(vouts) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(vouts)}")
    return min(range(CODES), key=lambda code: abs(vouts[code] - TARGET_VOLTS))


def judge_search(record, vouts):
    """Names of the failed checks of one search."""
    failed = []
    nearest = nearest_code(vouts)
    if not record.reset_values:
        failed.append("reset values")
    if record.unknown_output:
        failed.append("unknown output")
    if record.final_code is None or abs(record.final_code - nearest) > 1:
        failed.append("code")
    if record.done_cycle != DONE_CYCLE:
        failed.append("done cycle")
    if not record.cal_en_low:
        failed.append("cal_en after done")
    if not record.held:
        failed.append("held after done")
    return failed


def uncovered_codes(nearest_codes):
    return sorted(set(range(CODES)) - set(nearest_codes))


# model table

def parse_table(text, offsets):
    """Return one list of vout by code for each offset from the table run's echo lines."""
    table = [[None] * CODES for _ in offsets]
    for line in text.splitlines():
        if not line.startswith("table "):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"unreadable table line: {line}")
        try:
            index, code, vout = int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"unreadable table line: {line}") from None
        if not math.isfinite(vout):
            raise ValueError(f"table value not finite: {line}")
        if not (0 <= index < len(offsets) and 0 <= code < CODES):
            raise ValueError(f"table line out of range: {line}")
        if table[index][code] is not None:
            raise ValueError(f"repeated table line: {line}")
        table[index][code] = vout

    gaps = sum(vout is None for row in table for vout in row)
    if gaps:
        raise ValueError(f"{gaps} table entries missing")
    return table


# reset test

def parse_reset_log(text, returncode):
    counts = re.findall(r"^failures = (\d+)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError("the reset test printed no single failure count")
    failures = int(counts[0])
    if (failures == 0) != (returncode == 0):
        raise ValueError(f"the reset test exited with {returncode} after {failures} failures")
    return failures


# model card

SUPPLY_VOLTS = 1.2


def corner_conditions():
    """Supply and temperature of the corner, whose supply must be the one that the searches run from."""
    try:
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the corner's supply or temperature is not given ({error})") from None
    if abs(vdd - SUPPLY_VOLTS) > 1e-9:
        raise BenchError(f"the blocks would be characterised at {vdd:g} V, but the searches run at {SUPPLY_VOLTS:g} V")
    return vdd, temp


def characterise_model(folder, header, netlist, vdd, temp):
    """Card of the regulator model from the model bench's characterisation of the blocks in netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        model_bench.take_netlists(folder, header, netlist)
        card = model_bench.characterise(folder, vdd, temp)
    except model_bench.BenchError as error:
        raise BenchError(f"the characterisation of the blocks failed: {error}") from None
    model_bench.write_card(card, folder / "card.spice")
    return folder / "card.spice"


# decks

SUPPLY = f"""
vsupply vin 0 {SUPPLY_VOLTS:g}
vreference reference 0 0.75
"""


def card_parameters(path):
    """Parameters of a model card written by the model bench, as one string for a .model line."""
    fields = Path(path).read_text().split()
    if fields[:3] != [".model", "regulator_card", "regulator_model"] or len(fields) < 4:
        raise BenchError(f"{path} is not a regulator_model card")
    for field in fields[3:]:
        name, _, value = field.partition("=")
        try:
            float(value)
        except ValueError:
            raise BenchError(f"{path}: {field!r} is not a parameter") from None
        if name == "offset":
            raise BenchError(f"{path} sets the offset, which the bench sweeps")
    return " ".join(fields[3:])


# offset goes on the model card, where OpenVAF accepts model and instance parameters alike
def regulator(suffix, offset, parameters=""):
    """Model, reference resistor and 0.1 mA load of one regulator, with its own nodes."""
    return f"""
.model regmodel{suffix} regulator_model offset={offset:.9g} {parameters}
rreference{suffix} reference vref{suffix} 10k
nreg{suffix} vin 0 vout{suffix} vref{suffix} t0 t1 t2 t3 t4 tap{suffix} regmodel{suffix}
vload_sense{suffix} vout{suffix} load{suffix} 0
bload{suffix} load{suffix} 0 i=100u*tanh(max(v(load{suffix}), 0)/0.05)
"""


# One regulator for each offset, all on the same trim sources, so one operating point gives
# every offset. The output capacitor carries no current there, so the deck leaves it out
# together with the kit's libraries, which would make each operating point 50 times slower.
def table_deck(osdi, offsets, parameters=""):
    lines = ["sar_trim bench, regulator model output at every code", SUPPLY]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(5)]
    lines += [regulator(f"_{index}", offset, parameters) for index, offset in enumerate(offsets)]
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", f"pre_osdi {osdi}",
              "let code = 0", "while code < 32"]
    lines += [f"  alter vt{bit} dc = 1.2*(floor(code/{2 ** bit}) % 2)" for bit in range(5)]
    lines += ["  op"]
    lines += [f'  echo "table {index} $&code $&v(vout_{index})"' for index in range(len(offsets))]

    # every operating point leaves a plot behind and ngspice slows down with their number
    lines += ["  destroy all", "  let code = code + 1", "end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def search_deck(header, osdi, vvp, offset, parameters=""):
    return f"""sar_trim bench, one trim search around the regulator model
.include {header}
.include {Path('benches/fixtures.spice').resolve()}
{SUPPLY}{regulator("", offset, parameters)}
* 500 pF in cap_cmim
xload vout 0 output_load

* clock and reset, released a quarter period before the first clock edge
vclock clk_source 0 pulse(0 1.2 0.5u 5n 5n 495n 1u)
vreset rst_source 0 pwl(0 0 2.25u 0 2.26u 1.2)
aread [%v(clk_source) %v(rst_source)] [clk rst_n] read_bridge
.model read_bridge adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* comparator, latched on the rising edge of cal_clk
acompare [%vd(tap vref)] [above] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
alatch above cal_clk null null cal_out null latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p

* state machine, ports in the module's order, vectors msb first
alogic [clk rst_n cal_out] [trim4 trim3 trim2 trim1 trim0 cal_en cal_clk done] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p

adrive [trim4 trim3 trim2 trim1 trim0] [t4 t3 t2 t1 t0] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p

.control
set num_threads=1
pre_osdi {osdi}
save v(vout)
tran 10n 36u
meas tran vout_end find v(vout) at=35.9u
eprvcd {' '.join(SIGNALS)} > search.vcd
* quit here, because batch mode would run the analysis a second time and the
* co-simulated logic cannot be run twice
quit
.endc
.end
"""


# ngspice writes its warnings unbuffered to stderr, so they are kept apart from the printed lines
def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err,
                                stdin=subprocess.DEVNULL).returncode
    text = (folder / "run.log").read_text(errors="replace")
    messages = text + (folder / "run.err").read_text(errors="replace")
    errors = [line for line in messages.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if status != 0 or errors:
        detail = errors[0].strip() if errors else f"exit status {status}"
        raise BenchError(f"ngspice failed in {folder}: {detail}")
    return text


def check_cosimulation(log, where):
    """d_cosim only warns when the state machine failed to load, and the search then runs without it."""
    if re.search(r"mismatched XSPICE/co-simulator (input|output) counts", log):
        raise BenchError(f"{where}: the state machine was not loaded into d_cosim")


def run_search(folder, header, osdi, vvp, offset, parameters=""):
    # ngspice lowercases sim_args with the rest of the model line, so the build is copied in under a lowercase name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(vvp, folder / "sar_trim.vvp")
    log = run_ngspice(folder, search_deck(header, osdi, "sar_trim.vvp", offset, parameters))
    check_cosimulation(log, folder / "run.log")
    match = re.search(r"^vout_end\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise BenchError(f"no vout_end in {folder / 'run.log'}")
    vcd = folder / "search.vcd"
    if not vcd.is_file():
        raise BenchError(f"ngspice wrote no {vcd}")
    try:
        return measure_search(parse_vcd(vcd.read_text())), float(match.group(1))
    except ValueError as error:
        raise BenchError(f"{vcd}: {error}") from None


def run_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flags.f").write_text(TIMESCALE)
    binary = folder / "sar_trim_reset.vvp"
    compiled = subprocess.run(["iverilog", *IVERILOG_FLAGS, "-f", str(folder / "flags.f"),
                               "-s", "sar_trim_reset", "-o", str(binary),
                               "rtl/sar_trim.sv", "benches/sar_trim_reset.sv"],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test: {compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    (folder / "reset.log").write_text(ran.stdout + ran.stderr)
    try:
        failures = parse_reset_log(ran.stdout, ran.returncode)
    except ValueError as error:
        raise BenchError(f"{folder / 'reset.log'}: {error}") from None
    lines = ran.stdout.splitlines()
    report = [line for line in lines if line.startswith("FAIL")][:10]
    report += [line for line in lines if line.startswith("reset test:")]
    return failures, report


def check_inputs(vvp, osdi, header):
    for path, what in ((vvp, "state machine build"), (osdi, "regulator model"), (header, "spice header")):
        if not path.is_file():
            raise BenchError(f"missing {what}: {path}")
    rtl = Path("rtl/sar_trim.sv")
    if vvp.stat().st_mtime < rtl.stat().st_mtime:
        raise BenchError(f"{vvp} is older than {rtl}, so it would not simulate the current logic")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", default="build/sar_trim.vvp")
    parser.add_argument("--osdi", default="build/model/regulator.osdi")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER", ""))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", ""),
                        help="cells to characterise at the corner's supply and temperature")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--card", help="model card of a model bench run, in place of characterising the cells")
    args = parser.parse_args()

    if not args.header:
        print("logic bench: no spice header (SIGNOFF_HEADER or --header)", file=sys.stderr)
        return 2
    if not args.card and not args.netlist:
        print("logic bench: no cells to characterise (SIGNOFF_NETLIST or --netlist) and no --card", file=sys.stderr)
        return 2
    vvp, osdi, header = (Path(name).resolve() for name in (args.vvp, args.osdi, args.header))
    work = Path(args.work).resolve()
    offsets = search_offsets()

    try:
        check_inputs(vvp, osdi, header)
        if args.card:
            card = Path(args.card).resolve()
        else:
            card = characterise_model(work / "model", header, Path(args.netlist).resolve(), *corner_conditions())
        parameters = card_parameters(card)

        reset_failures, reset_report = run_reset_test(work / "reset")

        table_log = run_ngspice(work / "table", table_deck(osdi, offsets, parameters))
        try:
            table = parse_table(table_log, offsets)
        except ValueError as error:
            raise BenchError(f"{work / 'table' / 'run.log'}: {error}") from None

        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(run_search, work / f"search_{index:02d}", header, osdi, vvp, offset, parameters)
                       for index, offset in enumerate(offsets)]
            try:
                results = [future.result() for future in futures]
            except BenchError:
                for future in futures:
                    future.cancel()
                raise
    except (BenchError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    print(f"model card: {card}")
    for line in reset_report:
        print(line)
    print()
    print(f"{'offset_mv':>9} {'nearest':>7} {'final':>5} {'done_cycle':>10} {'vout_mv':>8}  result")
    search_failures = 0
    misses = 0
    nearest_codes = []
    for offset, vouts, (record, vout_end) in zip(offsets, table, results):
        nearest = nearest_code(vouts)
        nearest_codes.append(nearest)
        failed = judge_search(record, vouts)
        search_failures += len(failed)
        misses += bool(failed)
        final = "-" if record.final_code is None else str(record.final_code)
        cycle = "-" if record.done_cycle is None else str(record.done_cycle)
        result = "miss: " + ", ".join(failed) if failed else "pass"
        print(f"{offset * 1e3:9.3f} {nearest:7d} {final:>5} {cycle:>10} {vout_end * 1e3:8.2f}  {result}")

    uncovered = uncovered_codes(nearest_codes)
    print()
    print(f"searches missed: {misses} of {len(offsets)}")
    print("codes never the right answer: " + (" ".join(map(str, uncovered)) if uncovered else "none"))
    print(f"failures = {reset_failures + search_failures + len(uncovered)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
