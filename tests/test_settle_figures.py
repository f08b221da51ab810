import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import settle_figures as figures  # noqa: E402

STEP = 10e-9
SUPPLY = 1.2
LSB = 3.35e-3
GAIN = 37.0
ENABLE = 18e-6
EDGES = (21e-6, 24e-6, 27e-6, 30e-6, 33e-6, 36e-6)
CODES = (16, 24, 16, 8, 16, 17, 16)
NAMES = ["time", "v(vout)", "tap", "preamp", "v(vin)", "v(cal_en)", "v(trim4)", "v(trim3)", "v(trim0)"]


def code(t):
    return CODES[sum(1 for edge in EDGES if t >= edge)]


def output(t, taus, dip=0.76e-3, enable_tau=0.2e-6, ramp_tau=1e-6):
    """vout settling exponentially after the ramp, cal_en and each code step."""
    level = 0.8 + LSB * (code(t) - 16)
    if t < 10e-6:
        return 0.805 * t / 10e-6
    if t < ENABLE:
        return level + 5e-3 * math.exp(-(t - 10e-6) / ramp_tau)
    if t < EDGES[0]:
        return level - dip * math.exp(-(t - ENABLE) / enable_tau)
    index = sum(1 for edge in EDGES if t >= edge) - 1
    start = 0.8 + LSB * (CODES[index] - 16)
    return level + (start - level) * math.exp(-(t - EDGES[index]) / taus[index])


def write(path, taus=(0.3e-6,) * 6, names=NAMES, end=39e-6, enable=lambda t: SUPPLY * (t >= ENABLE), **kwargs):
    rows = [" ".join(names)]
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        vout = output(t, taus, **kwargs)
        tap = vout * 15 / 16
        bits = [SUPPLY * (code(t) >> bit & 1) for bit in (4, 3, 0)]
        values = [t, vout, tap, -GAIN * (tap - 0.75), SUPPLY * min(t / 10e-6, 1), enable(t), *bits]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    path.write_text("\n".join(rows) + "\n")
    return path


def run(path):
    return figures.figures(figures.read_record(path))


def test_known_step_settling(tmp_path):
    found = run(write(tmp_path / "a.dat"))
    tenth = 0.3e-6 * math.log(10) * 1e9
    for name in ("vout_16_24_ns", "tap_16_8_ns", "vout_8_16_ns", "tap_17_16_ns", "preamp_16_17_ns"):
        assert found[name] == pytest.approx(tenth, abs=12)
    assert found["trial_settle_ns"] == pytest.approx(tenth, abs=12)


def test_every_step_is_named_by_its_codes(tmp_path):
    found = run(write(tmp_path / "b.dat"))
    steps = {name for name in found if name.startswith("vout_") and name.endswith("_ns")}
    assert steps == {"vout_16_24_ns", "vout_24_16_ns", "vout_16_8_ns", "vout_8_16_ns", "vout_16_17_ns", "vout_17_16_ns"}
    assert "preamp_16_24_ns" not in found


@pytest.mark.parametrize("slow", [0, 5])
def test_slowest_step_sets_the_trial_figure(tmp_path, slow):
    taus = [0.2e-6] * 6
    taus[slow] = 0.45e-6
    found = run(write(tmp_path / "c.dat", taus=taus))
    assert found["trial_settle_ns"] == pytest.approx(0.45e-6 * math.log(10) * 1e9, abs=12)
    name = f"vout_{CODES[slow]}_{CODES[slow + 1]}_ns"
    assert found[name] == pytest.approx(0.45e-6 * math.log(10) * 1e9, abs=12)


def test_enable_band_is_a_tenth_of_one_code(tmp_path):
    found = run(write(tmp_path / "d.dat"))
    expected = 0.2e-6 * math.log(0.76e-3 / (0.1 * LSB)) * 1e9
    assert found["enable_vout_ns"] == pytest.approx(expected, abs=12)
    assert found["enable_preamp_ns"] == pytest.approx(expected, abs=12)
    assert found["enable_settle_ns"] == pytest.approx(expected, abs=12)


def test_ramp_settling_from_the_supply_end(tmp_path):
    found = run(write(tmp_path / "e.dat"))
    assert found["ramp_vout_ns"] == pytest.approx(1e-6 * math.log(5e-3 / (0.1 * LSB)) * 1e9, abs=12)


def test_code_step_and_preamp_gain(tmp_path):
    found = run(write(tmp_path / "f.dat"))
    assert found["lsb_vout_mv"] == pytest.approx(LSB * 1e3, rel=0.01)
    assert found["preamp_gain"] == pytest.approx(GAIN, rel=0.01)


def test_step_unsettled_before_the_next_fails(tmp_path):
    path = write(tmp_path / "g.dat", taus=(0.3e-6, 2e-6, 0.3e-6, 0.3e-6, 0.3e-6, 0.3e-6))
    with pytest.raises(figures.BadRecord, match="drifts"):
        run(path)


def test_enable_rising_twice_fails(tmp_path):
    path = write(tmp_path / "h.dat", enable=lambda t: SUPPLY * (ENABLE <= t < 19e-6 or t >= 19.5e-6))
    with pytest.raises(figures.BadRecord, match="cal_en rises 2 times"):
        run(path)


def test_missing_file_fails(tmp_path, capsys):
    assert figures.main([str(tmp_path / "none.dat")]) == 1
    assert "settle_figures" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["tap", "v(vin)", "v(trim3)"])
def test_missing_column_fails(tmp_path, capsys, name):
    names = [other if other != name else "other" for other in NAMES]
    assert figures.main([str(write(tmp_path / "i.dat", names=names))]) == 1
    assert "without" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path / "j.dat")
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))
    assert figures.main([str(path)]) == 1


def test_printed_lines(tmp_path, capsys):
    assert figures.main([str(write(tmp_path / "k.dat"))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["trial_settle_ns"]) == pytest.approx(0.3e-6 * math.log(10) * 1e9, abs=12)
