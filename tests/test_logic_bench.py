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


# value change dumps

def test_dump_of_a_search_gives_its_edges():
    signals = bench.parse_vcd(read("sar_search_pass.vcd"))
    assert bench.rises(signals["rst_n"]) == [2257010]
    assert bench.rises(signals["done"]) == [31503309]
    assert bench.value_at(signals["trim4"], 503808) == "0"
    assert bench.value_at(signals["trim4"], 503809) == "1"


def test_garbled_dump_fails():
    with pytest.raises(ValueError):
        bench.parse_vcd(read("sar_search_garbled.vcd"))
    with pytest.raises(ValueError):
        bench.parse_vcd(read("sar_search_pass.vcd").replace("#2257010", "#22570l0"))
    with pytest.raises(ValueError):
        bench.parse_vcd("")


# one search

def test_known_search():
    record = bench.measure_search(bench.parse_vcd(read("sar_search_pass.vcd")))
    assert record == bench.SearchRecord(reset_values=True, unknown_output=False, done_cycle=30,
                                        final_code=12, held=True, cal_en_low=True)
    assert bench.judge_search(record, ideal_table(0.01015625)) == []


def test_late_search_off_by_two_fails_twice():
    record = bench.measure_search(bench.parse_vcd(read("sar_search_late.vcd")))
    assert record.done_cycle == 31
    assert record.final_code == 15
    assert bench.judge_search(record, ideal_table(0.01015625)) == ["code", "done cycle"]


def test_code_within_one_step_either_side():
    record = bench.measure_search(bench.parse_vcd(read("sar_search_pass.vcd")))
    table = ideal_table(0.01015625)
    assert bench.nearest_code(table) == 13
    for final, failed in ((11, ["code"]), (12, []), (13, []), (14, []), (15, ["code"])):
        record.final_code = final
        assert bench.judge_search(record, table) == failed


def test_unknown_output_and_code_moved_after_done():
    text = read("sar_search_pass.vcd")
    record = bench.measure_search(bench.parse_vcd(text.replace("#10003510\n", "#10003510\nx$\n", 1)))
    assert record.unknown_output
    record = bench.measure_search(bench.parse_vcd(text.replace("#33503509\n", "#33503509\n1(\n", 1)))
    assert not record.held
    assert record.final_code == 13
    record = bench.measure_search(bench.parse_vcd(text.replace("#33503509\n", "#33503509\n1)\n", 1)))
    assert not record.cal_en_low


def test_short_or_incomplete_search_fails():
    text = read("sar_search_pass.vcd")
    with pytest.raises(ValueError):
        bench.measure_search(bench.parse_vcd(text.split("#33503509")[0]))
    with pytest.raises(ValueError):
        bench.measure_search(bench.parse_vcd(text.replace("$var wire 1 + done $end\n", "")))
    record = bench.measure_search(bench.parse_vcd(text.replace("1+\n", "")))
    assert record.done_cycle is None
    assert bench.judge_search(record, ideal_table(0.01015625)) == ["done cycle", "cal_en after done",
                                                                    "held after done"]


# model table

def test_known_table():
    table = bench.parse_table(read("model_table.log"), [0.0539, 0.0102])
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
    text = read("model_table.log")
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
                                      "--osdi", str(header), "--header", str(header), "--work", str(tmp_path)])
    assert bench.main() != 0
    assert "failures" not in capsys.readouterr().out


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
