import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ci_cost  # noqa: E402

START = 1_800_000_000.0
RUSAGE_LOG = "Total analysis time (seconds) = 88.5\n\nTransient timepoints = 6164\n"


def make_run(root, config, bench, corner, seconds, log="", deck="tran 1n 1u\n", post=None):
    folder = root / config / "spec" / bench / corner
    folder.mkdir(parents=True)
    files = {"run.sp": (deck, START), "run.log.cmd": ("ngspice -b run.sp\n", START),
             "run.log": (log, START + seconds)}
    if post is not None:
        files["post.log.cmd"] = ("python3 post.py\n", START + seconds)
        files["post.log"] = ("figure = 1\n", START + seconds + post)
    for name, (text, when) in files.items():
        (folder / name).write_text(text)
        os.utime(folder / name, (when, when))
    return folder


def test_known_run(tmp_path):
    folder = make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0, RUSAGE_LOG, deck="rusage time tranpoints\n")
    cost = ci_cost.run_cost(folder)
    assert cost["seconds"] == pytest.approx(90.0)
    assert cost["timepoints"] == 6164


def test_post_script_counts_in_the_run(tmp_path):
    folder = make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0, post=2.0)
    assert ci_cost.run_cost(folder)["seconds"] == pytest.approx(92.0)


def test_samples_and_corners_add_up_under_one_bench(tmp_path):
    make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0)
    make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C_sample_1", 110.0)
    rows = ci_cost.summary(ci_cost.collect(tmp_path))
    assert len(rows) == 1
    assert rows[0]["runs"] == 2
    assert rows[0]["least_s"] == pytest.approx(90.0)
    assert rows[0]["most_s"] == pytest.approx(110.0)
    assert rows[0]["total_s"] == pytest.approx(200.0)


@pytest.mark.parametrize("first, second", [(300.0, 20.0), (20.0, 300.0)])
def test_costliest_bench_comes_first(tmp_path, first, second):
    make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", first)
    make_run(tmp_path, "ota", "ota_gain", "tt_1p20V_25C", second)
    rows = ci_cost.summary(ci_cost.collect(tmp_path))
    assert rows[0]["total_s"] == pytest.approx(max(first, second))
    assert rows[0]["bench"] == ("startup" if first > second else "ota_gain")


def test_table_totals(tmp_path):
    make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0, RUSAGE_LOG)
    make_run(tmp_path, "ota", "ota_gain", "tt_1p20V_25C", 10.0)
    text = ci_cost.table(ci_cost.summary(ci_cost.collect(tmp_path)))
    assert "| hutch_vreg | startup | 1 | 90 to 90 | 6164 to 6164 | 90 | 0.0 to 1.5 |" in text
    assert text.split("\n")[-1] == "| all | | 2 | | | 100 | 0.0 to 1.5 |"


def test_later_run_starts_later(tmp_path):
    make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0)
    late = make_run(tmp_path, "hutch_vreg", "reset_cycle", "tt_1p20V_25C", 60.0)
    for name in ("run.sp", "run.log.cmd"):
        os.utime(late / name, (START + 120, START + 120))
    os.utime(late / "run.log", (START + 180, START + 180))
    rows = {row["bench"]: row for row in ci_cost.summary(ci_cost.collect(tmp_path))}
    assert rows["reset_cycle"]["from_min"] == pytest.approx(2.0)
    assert rows["reset_cycle"]["to_min"] == pytest.approx(3.0)
    assert rows["startup"]["to_min"] == pytest.approx(1.5)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0)
    (folder / "run.log").unlink()
    with pytest.raises(ci_cost.BadRun, match="no log"):
        ci_cost.run_cost(folder)


def test_rusage_without_its_lines_fails(tmp_path):
    folder = make_run(tmp_path, "hutch_vreg", "startup", "tt_1p20V_25C", 90.0,
                      "Transient timepoints = many\n", deck="rusage time tranpoints\n")
    with pytest.raises(ci_cost.BadRun, match="rusage"):
        ci_cost.run_cost(folder)


def test_empty_folder_fails(tmp_path, capsys):
    assert ci_cost.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert ci_cost.main([str(tmp_path / "none")]) == 1
    assert "ci_cost" in capsys.readouterr().err
