import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run(case):
    folder = CASES / case if isinstance(case, str) else case
    return flow_figures.figures(folder, folder)


def copy(case, tmp_path):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def edit_metric(path, key, value):
    metrics = json.loads(path.read_text())
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    path.write_text(json.dumps(metrics))


def test_known_answer(capsys):
    assert flow_figures.main([str(CASES / "known"), str(CASES / "known")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 798.6550",
        "hold_slack_ns = 0.1775",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("case, setup, hold, violations", [
    ("known", 798.655, 0.177524, 3),
    ("reversed", 797.912, 0.051203, 0),
])
def test_worst_corner_in_either_order(case, setup, hold, violations):
    found = run(case)
    assert found["setup_slack_ns"] == pytest.approx(setup, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(hold, abs=1e-6)
    assert found["route_violations"] == violations


def test_negative_slack():
    found = run("negative")
    assert found["setup_slack_ns"] == pytest.approx(-1.25, abs=1e-6)
    assert found["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, capsys, name):
    folder = copy("known", tmp_path)
    (folder / name).unlink()
    assert flow_figures.main([str(folder), str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


@pytest.mark.parametrize("case", ["garbled_metrics", "garbled_route"])
def test_garbled_report_fails(capsys, case):
    assert flow_figures.main([str(CASES / case), str(CASES / case)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("key, value", [
    ("finish__timing__hold__ws__corner:fast", None),
    ("finish__timing__setup__ws__corner:slow", "n/a"),
    ("finish__timing__hold__ws__corner:slow", float("nan")),
    ("finish__timing__hold__ws", 0.427386),
])
def test_unusable_slack_fails(tmp_path, key, value):
    folder = copy("known", tmp_path)
    edit_metric(folder / "6_report.json", key, value)
    with pytest.raises(flow_figures.BadReport):
        run(folder)


@pytest.mark.parametrize("value", [None, 2, -1, 2.5, "3"])
def test_route_count_must_match_report(tmp_path, value):
    folder = copy("known", tmp_path)
    edit_metric(folder / "5_2_route.json", "detailedroute__route__drc_errors", value)
    with pytest.raises(flow_figures.BadReport):
        run(folder)


def test_untimed_design_fails(tmp_path):
    folder = copy("known", tmp_path)
    for key in ("finish__timing__setup__ws", "finish__timing__setup__ws__corner:slow",
                "finish__timing__setup__ws__corner:fast"):
        edit_metric(folder / "6_report.json", key, 1e30)
    with pytest.raises(flow_figures.BadReport, match="no setup path"):
        run(folder)
