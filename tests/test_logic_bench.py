import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def ideal_table(offset):
    return [(0.75 + offset) * 256 / (256 - code) for code in range(32)]


# value change dumps, written here in the form that ngspice's eprvcd gives

IDS = dict(zip(bench.SIGNALS, "!\"#$%&'()*+"))
PERIOD = 1_000_000
FIRST_EDGE = 503_509
RELEASE = 2_257_010
DELAY = 300


def edge(cycle):
    """Rising clock edge of the given cycle after the reset release, in ps."""
    return FIRST_EDGE + (cycle + 1) * PERIOD


def search_dump(final_code=12, done_cycle=bench.DONE_CYCLE, cycles_after=3, extra=()):
    changes = {}

    def at(time, name, value):
        changes.setdefault(time, []).append(f"{value}{IDS[name]}")

    for cycle in range(-1, done_cycle + cycles_after + 1):
        at(edge(cycle), "clk", 1)
        at(edge(cycle) + PERIOD // 2, "clk", 0)
    at(edge(-1) + DELAY, "trim4", 1)
    at(RELEASE, "rst_n", 1)
    at(edge(4) + DELAY, "cal_en", 1)
    for bit in range(5):
        if (final_code >> bit) & 1 != (16 >> bit) & 1:
            at(edge(done_cycle) + DELAY, f"trim{bit}", (final_code >> bit) & 1)
    at(edge(done_cycle) + DELAY, "done", 1)
    at(edge(done_cycle) + DELAY, "cal_en", 0)
    for time, name, value in extra:
        at(time, name, value)

    lines = ["$timescale 1 ps $end"]
    lines += [f"$var wire 1 {IDS[name]} {name} $end" for name in bench.SIGNALS]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{IDS[name]}" for name in bench.SIGNALS] + ["$end"]
    for time in sorted(changes):
        lines.append(f"#{time}")
        lines += changes[time]
    return "\n".join(lines) + "\n"


def test_dump_of_a_search_gives_its_edges():
    signals = bench.parse_vcd(search_dump())
    assert bench.rises(signals["rst_n"]) == [RELEASE]
    assert bench.rises(signals["done"]) == [edge(bench.DONE_CYCLE) + DELAY]
    assert bench.value_at(signals["trim4"], edge(-1) + DELAY - 1) == "0"
    assert bench.value_at(signals["trim4"], edge(-1) + DELAY) == "1"


def test_garbled_dump_fails():
    with pytest.raises(ValueError):
        bench.parse_vcd("$timescale 1 ps $end\n$var wire 1 & tri")
    with pytest.raises(ValueError):
        bench.parse_vcd(search_dump().replace(f"#{RELEASE}", "#22570l0"))
    with pytest.raises(ValueError):
        bench.parse_vcd("")


# one search

def test_known_search():
    record = bench.measure_search(bench.parse_vcd(search_dump()))
    assert record == bench.SearchRecord(reset_values=True, unknown_output=False, done_cycle=bench.DONE_CYCLE,
                                        final_code=12, held=True, cal_en_low=True)
    assert bench.judge_search(record, ideal_table(0.01015625)) == []


def test_late_search_off_by_two_fails_twice():
    record = bench.measure_search(bench.parse_vcd(search_dump(final_code=15, done_cycle=bench.DONE_CYCLE + 1)))
    assert record.done_cycle == bench.DONE_CYCLE + 1
    assert record.final_code == 15
    assert bench.judge_search(record, ideal_table(0.01015625)) == ["code", "done cycle"]


def test_early_search_fails():
    record = bench.measure_search(bench.parse_vcd(search_dump(done_cycle=bench.DONE_CYCLE - 1)))
    assert record.done_cycle == bench.DONE_CYCLE - 1
    assert bench.judge_search(record, ideal_table(0.01015625)) == ["done cycle"]


def test_code_within_one_step_either_side():
    record = bench.measure_search(bench.parse_vcd(search_dump()))
    table = ideal_table(0.01015625)
    assert bench.nearest_code(table) == 13
    for final, failed in ((11, ["code"]), (12, []), (13, []), (14, []), (15, ["code"])):
        record.final_code = final
        assert bench.judge_search(record, table) == failed


def test_unknown_output_and_code_moved_after_done():
    record = bench.measure_search(bench.parse_vcd(search_dump(extra=[(edge(10) + DELAY, "trim4", "x")])))
    assert record.unknown_output
    record = bench.measure_search(bench.parse_vcd(search_dump(extra=[(edge(bench.DONE_CYCLE + 2) + DELAY, "trim0", 1)])))
    assert not record.held
    assert record.final_code == 13
    record = bench.measure_search(bench.parse_vcd(search_dump(extra=[(edge(bench.DONE_CYCLE + 2) + DELAY, "cal_en", 1)])))
    assert not record.cal_en_low


def test_short_or_incomplete_search_fails():
    text = search_dump()
    with pytest.raises(ValueError):
        bench.measure_search(bench.parse_vcd(text.split(f"#{edge(bench.DONE_CYCLE + 2)}")[0]))
    with pytest.raises(ValueError):
        bench.measure_search(bench.parse_vcd(text.replace(f"$var wire 1 {IDS['done']} done $end\n", "")))


# model table

def test_known_table():
    table = bench.parse_table(read("model_table.txt"), [0.0539, 0.0102])
    assert table[0][0] == pytest.approx(0.803861)
    assert table[1][13] == pytest.approx(0.800776)
    assert [bench.nearest_code(row) for row in table] == [0, 13]


def test_nearest_code_either_side_and_either_order():
    table = ideal_table(0.01015625)
    assert bench.nearest_code(table) == 13
    assert bench.nearest_code(table[::-1]) == 31 - 13
    table = ideal_table(0.0114)
    assert bench.nearest_code(table) == 12
    assert bench.nearest_code(table[::-1]) == 31 - 12
    with pytest.raises(ValueError):
        bench.nearest_code(table[:31])


def test_garbled_table_fails():
    text = read("model_table.txt")
    with pytest.raises(ValueError):
        bench.parse_table(text.replace("table 1 13 0.800776\n", ""), [0.0539, 0.0102])
    with pytest.raises(ValueError):
        bench.parse_table(text.replace("table 1 13 0.800776", "table 1 13 0.8OO776"), [0.0539, 0.0102])
    with pytest.raises(ValueError):
        bench.parse_table(text.replace("table 1 13 0.800776", "table 1 13 nan"), [0.0539, 0.0102])
    with pytest.raises(ValueError):
        bench.parse_table(text + "table 1 13 0.800776\n", [0.0539, 0.0102])
    with pytest.raises(ValueError):
        bench.parse_table(text, [0.0539])


def test_every_code_must_be_covered():
    assert bench.uncovered_codes(range(32)) == []
    assert bench.uncovered_codes([code for code in range(32) if code != 5]) == [5]
    codes = [bench.nearest_code(ideal_table(offset)) for offset in bench.search_offsets()]
    assert bench.uncovered_codes(codes) == []


# co-simulation

def test_search_deck_names_the_build_in_its_folder():
    deck = bench.search_deck(Path("/tmp/Run/header.spice"), Path("/tmp/Run/regulator.osdi"), "sar_trim.vvp", 0.05)
    assert 'sim_args=["sar_trim.vvp"]' in deck
    assert "offset=0.05 " in deck


def test_unloaded_state_machine_fails():
    log = ("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.\n"
           "vout_end            =  7.482077e-01\n")
    with pytest.raises(bench.BenchError, match="not loaded"):
        bench.check_cosimulation(log, "run.log")
    bench.check_cosimulation("vout_end            =  7.482077e-01\n", "run.log")


# reset test

def test_reset_log():
    assert bench.parse_reset_log("reset test: 0 failed checks of 3533\nfailures = 0\n", 0) == 0
    assert bench.parse_reset_log("FAIL at 0.001 ns: unknown output\nfailures = 3\n", 1) == 3


def test_garbled_reset_log_fails():
    with pytest.raises(ValueError):
        bench.parse_reset_log("", 0)
    with pytest.raises(ValueError):
        bench.parse_reset_log("failures = 0\n", 1)
    with pytest.raises(ValueError):
        bench.parse_reset_log("failures = 2\n", 0)
    with pytest.raises(ValueError):
        bench.parse_reset_log("failures = 0\nfailures = 0\n", 0)


# whole bench

def test_missing_build_fails_without_a_count(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* kit libraries\n")
    monkeypatch.chdir(CASES.parents[1])
    monkeypatch.setattr(sys, "argv", ["logic_bench.py", "--vvp", str(tmp_path / "missing.vvp"),
                                      "--osdi", str(header), "--header", str(header), "--netlist", str(header),
                                      "--work", str(tmp_path)])
    assert bench.main() != 0
    captured = capsys.readouterr()
    assert "missing state machine build" in captured.err
    assert "failures" not in captured.out


def bench_inputs(tmp_path, monkeypatch):
    """A header, cells and builds that pass the input checks, with the bench run from the project."""
    for name in ("header.spice", "cells.spice", "regulator.osdi", "sar_trim.vvp"):
        (tmp_path / name).write_text("* stand-in\n")
    monkeypatch.chdir(CASES.parents[1])
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    return ["logic_bench.py", "--vvp", str(tmp_path / "sar_trim.vvp"), "--osdi", str(tmp_path / "regulator.osdi"),
            "--header", str(tmp_path / "header.spice"), "--work", str(tmp_path / "work")]


def test_no_cells_and_no_card_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(sys, "argv", bench_inputs(tmp_path, monkeypatch))
    assert bench.main() != 0
    captured = capsys.readouterr()
    assert "no cells to characterise" in captured.err
    assert "failures" not in captured.out


def test_failed_characterisation_fails_the_bench(tmp_path, monkeypatch, capsys):
    def clipped(folder, vdd, temp):
        assert (folder / "cells.spice").read_text() == "* stand-in\n"
        raise bench.model_bench.BenchError("the diode fit is clipped: n = 1 is at the edge of its grid")

    monkeypatch.setattr(bench.model_bench, "characterise", clipped)
    monkeypatch.setattr(sys, "argv", bench_inputs(tmp_path, monkeypatch) + ["--netlist", str(tmp_path / "cells.spice")])
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "characterisation of the blocks failed: the diode fit is clipped" in captured.err
    assert "failures" not in captured.out


def test_missing_cells_fail_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", bench_inputs(tmp_path, monkeypatch) + ["--netlist", str(tmp_path / "none.spice")])
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "none.spice is missing" in captured.err
    assert "failures" not in captured.out


def test_characterised_card_is_written_at_the_corner(tmp_path, monkeypatch):
    asked = []

    def card(folder, vdd, temp):
        asked.append((vdd, temp))
        return {"i_spec": 0.00241, "n_diode": 1.03}

    monkeypatch.setattr(bench.model_bench, "characterise", card)
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    path = bench.characterise_model(tmp_path / "model", tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 25.0)
    assert asked == [(1.2, 25.0)]
    assert bench.card_parameters(path) == "i_spec=0.00241 n_diode=1.03"


def test_corner_conditions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert bench.corner_conditions() == (1.2, -20.0)
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    with pytest.raises(bench.BenchError, match="characterised at 1.32 V, but the searches run at 1.2 V"):
        bench.corner_conditions()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "")
    with pytest.raises(bench.BenchError, match="not given"):
        bench.corner_conditions()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(bench.BenchError, match="not given"):
        bench.corner_conditions()


def test_card_parameters_are_passed_on(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model regulator_card regulator_model i_spec=0.00241 n_pass=1.33 c_c=1.79e-11\n")
    assert bench.card_parameters(card) == "i_spec=0.00241 n_pass=1.33 c_c=1.79e-11"


def test_a_card_that_sets_the_offset_fails(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model regulator_card regulator_model offset=0.01 n_pass=1.33\n")
    with pytest.raises(bench.BenchError, match="offset"):
        bench.card_parameters(card)


def test_a_garbled_card_fails(tmp_path):
    card = tmp_path / "card.spice"
    card.write_text(".model regulator_card regulator_model n_pass=1.3x3\n")
    with pytest.raises(bench.BenchError, match="not a parameter"):
        bench.card_parameters(card)
