import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import montecarlo_table  # noqa: E402
import ramp_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ramp_runs.txt"
CORNERS = "tt_1p20V_25C,ff_wcs_1p32V_85C"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "hutch_vreg.toml"


@pytest.fixture
def runs(tmp_path):
    """The run folders of tests/cases/ramp_runs.txt, each file there headed by a line '=== path'."""
    text = CASES.read_text()
    for block in text.split("=== ")[1:]:
        name, _, body = block.partition("\n")
        path = tmp_path / "runs" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(body)
    return tmp_path / "runs"


def table_rows(capsys, argv, script=ramp_table):
    assert script.main([*argv, "--config", str(CONFIG)]) == 0
    lines = capsys.readouterr().out.rstrip("\n").split("\n")
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    return [line.split("  ") for line in lines[3:-1]], lines[1]


def cells(row):
    return [word.strip() for word in row if word.strip()]


def test_known_runs(capsys, runs):
    rows, heading = table_rows(capsys, [str(runs / "slow"), str(runs / "heavy"), "--corners", CORNERS])
    assert cells(heading.split("  ")) == ["ramp", "corner", "load", "vout_peak (V)", "startup_fall_mv", "vout_cal (V)",
                                         "cal_cycles"]
    assert [cells(row) for row in rows] == [
        ["100 us", "tt_1p20V_25C", "0.1 mA", "0.8102", "9.52", "0.7983", "19"],
        ["100 us", "ff_wcs_1p32V_85C", "0.1 mA", "0.8912 over", "21.30 over", "0.7850 under", "23"],
        ["1 us", "tt_1p20V_25C", "5 mA", "0.8205", "4.25", "0.8137 over", "17"],
        ["1 us", "ff_wcs_1p32V_85C", "5 mA", "failed", "failed", "failed", "failed"],
    ]


def test_rows_follow_the_folders_and_corners(capsys, runs):
    rows, _ = table_rows(capsys, [str(runs / "heavy"), str(runs / "slow"), "--corners", "ff_wcs_1p32V_85C,tt_1p20V_25C"])
    assert [cells(row)[:3] for row in rows] == [
        ["1 us", "ff_wcs_1p32V_85C", "5 mA"],
        ["1 us", "tt_1p20V_25C", "5 mA"],
        ["100 us", "ff_wcs_1p32V_85C", "0.1 mA"],
        ["100 us", "tt_1p20V_25C", "0.1 mA"],
    ]


def test_limits_come_from_the_rows():
    assert ramp_table.row_limits(CONFIG) == {"vout_peak": (-math.inf, 0.88), "startup_fall_mv": (-math.inf, 20),
                                             "vout_cal": (0.788, 0.812)}


def test_config_without_a_row_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    config = tmp_path / "signoff" / "short.toml"
    config.write_text('[[spec]]\nname = "startup_peak"\nmax = 0.88\n')
    with pytest.raises(ramp_table.BadRun, match="no row startup_fall or calibrated_output"):
        ramp_table.row_limits(config)


def test_limits_are_at_their_edges():
    limits = ramp_table.row_limits(CONFIG)
    run = {"vout_peak": 0.88, "startup_fall_mv": 20.0, "vout_cal": 0.788, "cal_cycles": 19}
    assert ramp_table.misses(run, limits) == {}
    assert ramp_table.misses(run | {"vout_peak": 0.8801, "vout_cal": 0.8121}, limits) == {"vout_peak": "over",
                                                                                          "vout_cal": "over"}
    assert ramp_table.misses(run | {"startup_fall_mv": 20.01, "vout_cal": 0.7879}, limits) == {"startup_fall_mv": "over",
                                                                                      "vout_cal": "under"}


@pytest.mark.parametrize("number, value", [("10u", 10e-6), ("5m", 5e-3), ("100u", 1e-4), ("1e-06", 1e-6), ("2Meg", 2e6)])
def test_spice_numbers(number, value):
    assert ramp_table.spice_number(number) == pytest.approx(value)


@pytest.mark.parametrize("folder, corners", [
    ("garbled", "tt_1p20V_25C"),
    ("no_ramp", "tt_1p20V_25C"),
    ("absent", "tt_1p20V_25C"),
    ("slow", "tt_1p20V_25C,ss_1p08V_m20C"),
])
def test_unreadable_runs_fail(capsys, runs, folder, corners):
    assert ramp_table.main([str(runs / folder), "--corners", corners, "--config", str(CONFIG)]) == 1
    assert capsys.readouterr().err.startswith("ramp_table: ")


def test_run_without_its_log_fails(capsys, runs):
    (runs / "slow/spec/startup/tt_1p20V_25C_iload_100u_ramp_100u/run.log").unlink()
    assert ramp_table.main([str(runs / "slow"), "--corners", CORNERS, "--config", str(CONFIG)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_known_samples(capsys, runs):
    rows, heading = table_rows(capsys, [str(runs / "montecarlo"), "--corners", "tt_1p20V_25C,ss_1p08V_m20C", "--samples", "3"],
                               montecarlo_table)
    assert cells(heading.split("  "))[0] == "corner" and cells(heading.split("  "))[-1] == "missed"
    assert [cells(row) for row in rows] == [
        ["tt_1p20V_25C", "3", "0.8050 to 0.8900", "9.50 to 30.50", "0.7950 to 0.8010", "16 to 21",
         "10000002 (vout_peak); 10000003 (startup_fall_mv)"],
        ["ss_1p08V_m20C", "3", "0.7900 to 0.7950", "2.00 to 3.50", "0.7870 to 0.7920", "22 to 24",
         "10000001 (vout_cal); 10000003 (failed)"],
    ]


@pytest.mark.parametrize("folder, samples", [("montecarlo", "4"), ("absent", "3"), ("garbled", "1")])
def test_missing_or_garbled_samples_fail(capsys, runs, folder, samples):
    assert montecarlo_table.main([str(runs / folder), "--corners", "tt_1p20V_25C", "--samples", samples,
                                  "--config", str(CONFIG)]) == 1
    assert capsys.readouterr().err.startswith("montecarlo_table: ")
