import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records as records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_measures_give_droop_and_overshoot():
    found = records.read_measures(CASES / "model_record.txt")
    assert found["droop_v"] == pytest.approx(0.8023467 - 0.7260316)
    assert found["overshoot_v"] == pytest.approx(0.8647987 - 0.8023467)
    assert found["vout_mean"] == pytest.approx(0.803)


def test_a_failed_measure_fails():
    with pytest.raises(records.RecordError, match="vout_min is 'failed'"):
        records.read_measures(CASES / "model_record_garbled.txt")


def test_a_measure_printed_with_two_values_fails():
    with pytest.raises(records.RecordError, match="two values"):
        records.read_measures(CASES / "model_record_twice.txt")


def test_a_log_without_measures_fails():
    with pytest.raises(records.RecordError, match="no vout_end, vout_mean"):
        records.read_measures(CASES / "model_step.txt")


def test_every_step_and_rate_is_recorded_once():
    listing = dict(records.records())
    steps = {(p["heavy"], p["edge"]) for name, p in listing.items() if name.startswith("step")}
    assert steps == {(load, edge) for load in (1, 2, 5) for edge in (10e-9, 100e-9, 1e-6)}
    trains = sorted(round(1 / p["period"]) for name, p in listing.items() if name.startswith("train"))
    assert trains == [10_000, 100_000, 500_000, 1_000_000]
    for parameters in listing.values():
        assert parameters["light"] == 0.1
        assert parameters["record_end"] > 20e-6 + parameters["pulses"] * min(parameters["period"], 40e-6) - 1e-9


def test_a_failed_record_keeps_its_row():
    listing = records.records()
    name, parameters = listing[0]
    figures = records.read_measures(CASES / "model_record.txt")
    rows = records.table_rows([(name, parameters, figures), (name, parameters, "ngspice failed")])
    assert rows[0][3] == "76.3" and rows[0][4] == "62.5"
    assert rows[1][3] == "failed: ngspice failed"
