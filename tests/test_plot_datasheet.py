import math
import shutil
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet as plot  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_1p20V_25C"


def edited(tmp_path, case, edit):
    lines = (CASES / case).read_text().split("\n")
    path = tmp_path / case
    path.write_text("\n".join(edit(lines)))
    return path


def swap_columns(first, second):
    def edit(lines):
        rows = [line.split() for line in lines if line.strip()]
        for row in rows[1:]:
            row[first], row[second] = row[second], row[first]
        return [" ".join(row) for row in rows]

    return edit


def two_pole_crossover():
    gain, first, second = 1000, 1e3, 2e6
    # |T| = 1 is a quadratic in f squared
    b = first**2 + second**2
    c = first**2 * second**2 * (1 - gain**2)
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


# load step


def test_load_step_units_and_edges():
    record = plot.read_load_step(CASES / "load_step_known.dat")
    assert record["time_us"][-1] == pytest.approx(14.0)
    assert min(record["load_ma"]) == pytest.approx(0.1)
    assert max(record["load_ma"]) == pytest.approx(5.0)
    rising = next(t for t, load in zip(record["time_us"], record["load_ma"]) if load > 2.55)
    falling = next(t for t, load in zip(record["time_us"], record["load_ma"]) if t > rising and load < 2.55)
    assert rising == pytest.approx(2.05)
    assert falling == pytest.approx(8.1)


def test_load_step_sign_slip_fails(tmp_path):
    def negate(lines):
        return [lines[0]] + [" ".join(row.split()[:2] + ["-" + row.split()[2]]) for row in lines[1:] if row.strip()]

    with pytest.raises(plot.BadRecord, match="not positive"):
        plot.read_load_step(edited(tmp_path, "load_step_known.dat", negate))


def test_load_step_swapped_columns_fail(tmp_path):
    def rename(lines):
        return [" time @bload[i] v(vout)"] + lines[1:]

    with pytest.raises(plot.BadRecord, match="columns"):
        plot.read_load_step(edited(tmp_path, "load_step_known.dat", rename))


# loop gain


def test_two_pole_crossover_and_margin():
    crossover, margin = two_pole_crossover()
    record = plot.read_loop_gain(CASES / "loop_gain_two_pole.dat")
    assert record["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert record["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert record["gain_db"][0] == pytest.approx(20 * math.log10(1000 / math.hypot(1, 0.1)), abs=0.01)


def test_loop_gain_swapped_columns_fail(tmp_path):
    with pytest.raises(plot.BadRecord):
        plot.read_loop_gain(edited(tmp_path, "loop_gain_two_pole.dat", swap_columns(1, 2)))


def test_loop_gain_without_crossover_fails(tmp_path):
    def shortened(lines):
        return lines[:41]

    with pytest.raises(plot.BadRecord, match="never falls"):
        plot.read_loop_gain(edited(tmp_path, "loop_gain_two_pole.dat", shortened))


def test_loop_gain_missing_fails():
    path = CASES / "loop_gain_missing.dat"
    assert not path.exists()
    with pytest.raises(plot.BadRecord, match="loop_gain_missing"):
        plot.read_loop_gain(path)


# psrr


def test_psrr_at_1k_and_1m():
    record = plot.read_psrr(CASES / "psrr_known.dat")
    assert record["points"][1e3] == pytest.approx(50 - 10 * math.log10(1.01), abs=1e-6)
    assert record["points"][1e6] == pytest.approx(50 - 10 * math.log10(1 + 1e4), abs=1e-6)


def test_psrr_garbled_fails():
    with pytest.raises(plot.BadRecord, match="1 values under 2 names"):
        plot.read_psrr(CASES / "psrr_garbled.dat")


def test_psrr_short_of_1m_fails(tmp_path):
    with pytest.raises(plot.BadRecord, match="outside the record"):
        plot.read_psrr(edited(tmp_path, "psrr_known.dat", lambda lines: lines[:40]))


def test_psrr_falling_frequency_fails(tmp_path):
    def reorder(lines):
        rows = [line for line in lines if line.strip()]
        return [rows[0], rows[2], rows[1]] + rows[3:]

    with pytest.raises(plot.BadRecord, match="not rising"):
        plot.read_psrr(edited(tmp_path, "psrr_known.dat", reorder))


def test_empty_record_fails(tmp_path):
    path = tmp_path / "psrr.dat"
    path.write_text("")
    with pytest.raises(plot.BadRecord):
        plot.read_psrr(path)


# trim sweep


def test_trim_levels_follow_the_divider():
    record = plot.read_trim_sweep(CASES / "trim_sweep_known.dat")
    assert record["codes"] == list(range(32))
    for code, level in zip(record["codes"], record["vout"]):
        assert level == pytest.approx(plot.divider_output(code), abs=2e-6)
    assert plot.divider_output(0) == pytest.approx(0.75)
    assert plot.divider_output(16) == pytest.approx(0.8)


def test_trim_swapped_bits_fail(tmp_path):
    with pytest.raises(plot.BadRecord, match="not 0 to 31 in order"):
        plot.read_trim_sweep(edited(tmp_path, "trim_sweep_known.dat", swap_columns(2, 3)))


def test_trim_descending_codes_fail(tmp_path):
    def reverse(lines):
        rows = [line.split() for line in lines if line.strip()]
        stop = float(rows[-1][0])
        body = [[f"{stop - float(row[0]):.6e}"] + row[1:] for row in reversed(rows[1:])]
        return [" ".join(rows[0])] + [" ".join(row) for row in body]

    with pytest.raises(plot.BadRecord, match="not 0 to 31 in order"):
        plot.read_trim_sweep(edited(tmp_path, "trim_sweep_known.dat", reverse))


def test_trim_unsettled_output_fails(tmp_path):
    def drift(lines):
        rows = [line.split() for line in lines if line.strip()]
        for row in rows[1:]:
            row[1] = f"{float(row[1]) + 2e-3 * (float(row[0]) % 5e-6) / 5e-6:.9e}"
        return [" ".join(row) for row in rows]

    with pytest.raises(plot.BadRecord, match="still moves"):
        plot.read_trim_sweep(edited(tmp_path, "trim_sweep_known.dat", drift))


def test_trim_garbled_fails():
    with pytest.raises(plot.BadRecord, match="not a number"):
        plot.read_trim_sweep(CASES / "trim_sweep_garbled.dat")


# figures


def runs_from_cases(root):
    places = {
        ("load_step", CORNER): "load_step_known.dat",
        ("loop_gain", f"{CORNER}_iload_100u"): "loop_gain_two_pole.dat",
        ("loop_gain", f"{CORNER}_iload_5m"): "loop_gain_two_pole.dat",
        ("psrr", CORNER): "psrr_known.dat",
        ("trim_sweep", CORNER): "trim_sweep_known.dat",
    }
    for (bench, folder), case in places.items():
        run = root / bench / "spec" / bench / folder
        run.mkdir(parents=True)
        shutil.copy(CASES / case, run / f"{bench}.dat")
    model = root / "model" / "spec" / "model" / CORNER
    model.mkdir(parents=True)
    for form in ("model", "transistors"):
        shutil.copy(CASES / "load_step_known.dat", model / f"load_step_{form}.dat")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_figures_are_written(tmp_path):
    runs_from_cases(tmp_path / "runs")
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plot.main([str(tmp_path / "runs"), str(doc)]) == 0
    for name in ("load_step", "loop_gain", "psrr", "trim_code", "load_step_model"):
        assert png_size(doc / f"{name}_tt.png") == (640, 420)


def test_missing_record_draws_nothing(tmp_path, capsys):
    runs_from_cases(tmp_path / "runs")
    (tmp_path / "runs" / "psrr" / "spec" / "psrr" / CORNER / "psrr.dat").unlink()
    doc = tmp_path / "doc"
    doc.mkdir()
    assert plot.main([str(tmp_path / "runs"), str(doc)]) == 1
    assert "psrr.dat" in capsys.readouterr().err
    assert not list(doc.iterdir())
