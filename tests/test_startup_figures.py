import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import startup_figures as figures  # noqa: E402

STEP = 10e-9
SUPPLY = 1.2


def square(time, period, high_from=0.0):
    return SUPPLY if time >= high_from and (time % period) < period / 2 else 0.0


def write(path, vout, rst_n=lambda t: SUPPLY * (t >= 10.25e-6), clk_period=1e-6, cal_clk=None, end=56e-6, names=None):
    cal_clk = cal_clk or (lambda t: SUPPLY * (23.0e-6 <= t < 24.0e-6 or 27.0e-6 <= t < 28.0e-6))
    rows = [" ".join(names or ["time", "v(vout)", "v(vin)", "v(rst_n)", "v(clk)", "v(cal_clk)"])]
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        values = [t, vout(t), SUPPLY, rst_n(t), square(t + clk_period / 4, clk_period), cal_clk(t)]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def settling(t):
    if t < 23.5e-6:
        return 0.79
    if t < 36.4e-6:
        return 0.805
    return 0.8002


def run(path):
    return figures.figures(figures.read_record(path))


def test_known_settling(tmp_path):
    found = run(write(tmp_path / "a.dat", settling))
    assert found["cal_cycles"] == 27
    assert found["settle_us"] == pytest.approx(36.4 - 10.25, abs=0.02)
    assert found["untrimmed_error_pct"] == pytest.approx(-1.25, abs=1e-3)


def test_clock_period_sets_the_count(tmp_path):
    found = run(write(tmp_path / "b.dat", settling, clk_period=2e-6))
    assert found["cal_cycles"] == 14


def test_error_sign_follows_output(tmp_path):
    found = run(write(tmp_path / "c.dat", lambda t: 0.81 if t < 23.5e-6 else 0.8))
    assert found["untrimmed_error_pct"] == pytest.approx(1.25, abs=1e-3)


def test_untrimmed_is_taken_before_the_rising_strobe(tmp_path):
    def vout(t):
        return 0.79 if t < 23.01e-6 else 0.81 if t < 24.0e-6 else 0.8

    found = run(write(tmp_path / "d.dat", vout))
    assert found["untrimmed_error_pct"] == pytest.approx(-1.25, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.79, 0.81), (0.81, 0.79)])
def test_last_excursion_counts_in_either_order(tmp_path, first, second):
    def vout(t):
        if 30e-6 <= t < 31e-6:
            return first
        if 33e-6 <= t < 34.3e-6:
            return second
        return 0.8

    found = run(write(tmp_path / "e.dat", vout))
    assert found["settle_us"] == pytest.approx(34.3 - 10.25, abs=0.02)
    assert found["cal_cycles"] == 25


def test_reset_edge_must_rise(tmp_path):
    path = write(tmp_path / "f.dat", settling, rst_n=lambda t: SUPPLY * (t < 10.25e-6))
    with pytest.raises(figures.BadRecord):
        run(path)


def test_unsettled_end_fails(tmp_path):
    path = write(tmp_path / "g.dat", lambda t: 0.8 if t < 55.5e-6 else 0.9)
    with pytest.raises(figures.BadRecord):
        run(path)


def test_missing_file_fails(tmp_path, capsys):
    assert figures.main([str(tmp_path / "none.dat")]) == 1
    assert "startup_figures" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "h.dat", settling, names=["time", "v(vout)", "v(vin)", "v(rst_n)", "v(clk)", "v(other)"])
    assert figures.main([str(path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "i.dat", settling)
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    assert figures.main([str(path)]) == 1


def test_short_line_fails(tmp_path):
    path = write(tmp_path / "j.dat", settling)
    lines = path.read_text().split("\n")
    lines[200] = " ".join(lines[200].split()[:-1])
    path.write_text("\n".join(lines))
    assert figures.main([str(path)]) == 1


def test_not_a_number_fails(tmp_path):
    path = write(tmp_path / "k.dat", lambda t: math.nan if 40e-6 < t < 40.1e-6 else 0.8)
    assert figures.main([str(path)]) == 1


def test_printed_lines(tmp_path, capsys):
    assert figures.main([str(write(tmp_path / "l.dat", settling))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert int(printed["cal_cycles"]) == 27


def test_strobe_glitch_before_reset_is_ignored(tmp_path):
    def cal_clk(t):
        return SUPPLY * (1e-6 <= t < 1.2e-6 or 23.0e-6 <= t < 24.0e-6)

    def vout(t):
        return 0.9 if t < 1.3e-6 else settling(t)

    found = run(write(tmp_path / "m.dat", vout, cal_clk=cal_clk))
    assert found["untrimmed_error_pct"] == pytest.approx(-1.25, abs=1e-3)
