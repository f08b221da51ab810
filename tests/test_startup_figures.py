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


NAMES = ["time", "v(vout)", "v(vin)", "v(rst_n)", "v(clk)", "v(cal_clk)", "v(done)",
         "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "i(vsupply)", "i(vload_sense)"]
SUPPLY_CURRENT = -117e-6
LOAD_CURRENT = 100e-6
STROBES = (23e-6, 27e-6, 31e-6, 35e-6, 39e-6)


def strobes(t, starts=STROBES):
    return SUPPLY * any(start <= t < start + 1e-6 for start in starts)


def search(t):
    # 16, 8, 12, 14, 13, 13 as the bits are decided
    for decided, code in ((40e-6, 13), (36e-6, 13), (32e-6, 14), (28e-6, 12), (24e-6, 8)):
        if t >= decided:
            return code
    return 16


def write(path, vout, rst_n=lambda t: SUPPLY * (t >= 10.25e-6), clk_period=1e-6, cal_clk=strobes,
          done=lambda t: SUPPLY * (t >= 40.5e-6), code=search, end=56e-6, names=NAMES,
          supply_current=lambda t: SUPPLY_CURRENT):
    rows = [" ".join(names)]
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        bits = [SUPPLY * (code(t) >> bit & 1) for bit in (4, 3, 2, 1, 0)]
        values = [t, vout(t), SUPPLY, rst_n(t), square(t + clk_period / 4, clk_period), cal_clk(t), done(t), *bits,
                  supply_current(t), LOAD_CURRENT]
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


def test_calibrated_output_and_quiescent_current_follow_done(tmp_path):
    def vout(t):
        return 0.8002 if t >= 42.45e-6 else 0.81

    def supply_current(t):
        return -127e-6 if 42.45e-6 <= t <= 44.55e-6 else -1e-3

    found = run(write(tmp_path / "ac.dat", vout, supply_current=supply_current))
    assert found["vout_cal"] == pytest.approx(0.8002, abs=1e-5)
    assert found["iq_ua"] == pytest.approx(27, abs=0.05)


def test_quiescent_current_leaves_out_the_load(tmp_path):
    assert run(write(tmp_path / "ad.dat", settling))["iq_ua"] == pytest.approx(17, abs=1e-6)


def test_window_past_the_record_fails(tmp_path):
    path = write(tmp_path / "ae.dat", settling, done=lambda t: SUPPLY * (t >= 53e-6))
    with pytest.raises(figures.BadRecord, match="outside the record"):
        run(path)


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


@pytest.mark.parametrize("name", ["v(cal_clk)", "v(done)", "v(trim4)", "v(trim0)", "i(vsupply)"])
def test_missing_column_fails(tmp_path, capsys, name):
    names = [other if other != name else "v(other)" for other in NAMES]
    assert figures.main([str(write(tmp_path / "h.dat", settling, names=names))]) == 1
    assert f"no column {name[2:-1] if name.startswith('v(') else name}" in capsys.readouterr().err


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
        return SUPPLY * (1e-6 <= t < 1.2e-6) or strobes(t)

    def vout(t):
        return 0.9 if t < 1.3e-6 else settling(t)

    found = run(write(tmp_path / "m.dat", vout, cal_clk=cal_clk))
    assert found["untrimmed_error_pct"] == pytest.approx(-1.25, abs=1e-3)
    assert found["startup_fall_mv"] == pytest.approx(110, abs=0.01)


def test_final_code(tmp_path, capsys):
    found = run(write(tmp_path / "n.dat", settling))
    assert found["final_code"] == 13
    assert figures.main([str(tmp_path / "n.dat")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert printed["final_code"] == "13"


def test_final_code_is_read_after_done(tmp_path):
    found = run(write(tmp_path / "o.dat", settling, code=lambda t: 27 if t >= 40.8e-6 else search(t)))
    assert found["final_code"] == 27


def test_dead_trim_bus_fails(tmp_path):
    path = write(tmp_path / "p.dat", settling, code=lambda t: 16)
    with pytest.raises(figures.BadRecord, match="trim code never moves"):
        run(path)


def test_bus_moving_only_after_done_fails(tmp_path):
    path = write(tmp_path / "q.dat", settling, code=lambda t: 13 if t >= 41e-6 else 16)
    with pytest.raises(figures.BadRecord, match="trim code never moves"):
        run(path)


def test_flat_record_fails(tmp_path, capsys):
    path = write(tmp_path / "r.dat", lambda t: 0.8)
    with pytest.raises(figures.BadRecord, match="before reset release"):
        run(path)
    assert figures.main([str(path)]) == 1
    assert "before reset release" in capsys.readouterr().err


def test_output_frozen_at_the_reset_code_fails(tmp_path):
    path = write(tmp_path / "s.dat", lambda t: min(0.79, 0.79 * t / 5e-6), code=lambda t: 16)
    with pytest.raises(figures.BadRecord):
        run(path)


@pytest.mark.parametrize("done, count", [
    (lambda t: SUPPLY * (40.5e-6 <= t < 41e-6 or t >= 45e-6), 2),
    (lambda t: 0.0, 0),
])
def test_done_must_rise_once(tmp_path, done, count):
    path = write(tmp_path / "t.dat", settling, done=done)
    with pytest.raises(figures.BadRecord, match=f"done rises {count} times"):
        run(path)


def test_done_before_reset_does_not_count(tmp_path):
    path = write(tmp_path / "u.dat", settling, done=lambda t: SUPPLY * (2e-6 <= t < 3e-6))
    with pytest.raises(figures.BadRecord, match="done rises 0 times"):
        run(path)


def test_done_falling_again_fails(tmp_path):
    path = write(tmp_path / "v.dat", settling, done=lambda t: SUPPLY * (40.5e-6 <= t < 50e-6))
    with pytest.raises(figures.BadRecord, match="done is low"):
        run(path)


@pytest.mark.parametrize("starts", [STROBES[:4], STROBES + (42e-6,)])
def test_five_strobes_are_needed(tmp_path, starts):
    path = write(tmp_path / "w.dat", settling, cal_clk=lambda t: strobes(t, starts))
    with pytest.raises(figures.BadRecord, match=f"cal_clk rises {len(starts)} times"):
        run(path)


def ramp(t):
    return 0.79 * t / 10e-6 if t < 10e-6 else settling(t)


def test_clean_ramp_has_no_fall(tmp_path):
    assert run(write(tmp_path / "x.dat", ramp))["startup_fall_mv"] == pytest.approx(0, abs=1e-6)


def test_one_dip(tmp_path):
    found = run(write(tmp_path / "y.dat", lambda t: ramp(t) - 0.05 * (15e-6 <= t < 16e-6)))
    assert found["startup_fall_mv"] == pytest.approx(50, abs=0.01)


def test_dip_during_the_ramp(tmp_path):
    found = run(write(tmp_path / "z.dat", lambda t: ramp(t) - 0.3 * (5e-6 <= t < 6e-6)))
    peak, lowest = ramp(5e-6 - STEP), ramp(5e-6) - 0.3
    assert found["startup_fall_mv"] == pytest.approx((peak - lowest) * 1e3, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_deeper_of_two_dips(tmp_path, first, second):
    def vout(t):
        return ramp(t) - first * (13e-6 <= t < 14e-6) - second * (17e-6 <= t < 18e-6)

    assert run(write(tmp_path / "aa.dat", vout))["startup_fall_mv"] == pytest.approx(60, abs=0.01)


def test_dip_after_the_first_strobe_is_left_out(tmp_path):
    def vout(t):
        return ramp(t) - 0.02 * (15e-6 <= t < 16e-6) - 0.1 * (23.2e-6 <= t < 23.4e-6)

    assert run(write(tmp_path / "ab.dat", vout))["startup_fall_mv"] == pytest.approx(20, abs=0.01)


RESET_NAMES = ["time", "v(vout)", "v(rst_n)", "v(done)"]


def reset_record(path, vout, releases=(60.25e-6, 102.75e-6), dones=(78.5e-6, 121.5e-6), warm=82.75e-6,
                 end=126e-6, names=RESET_NAMES):
    def rst_n(t):
        return SUPPLY * (releases[0] <= t < warm or t >= releases[1])

    def done(t):
        return SUPPLY * any(rise <= t < fall for rise, fall in zip(dones, (warm, 1.0)))

    rows = [" ".join(names)]
    for index in range(int(round(end / STEP)) + 1):
        t = index * STEP
        rows.append(" ".join(f"{value:.9e}" for value in (t, vout(t), rst_n(t), done(t))))
    path.write_text("\n".join(rows) + "\n")
    return path


def run_reset(path):
    return figures.reset_figures(figures.read_record(path))


def two_levels(t):
    return 0.7984 if 80.45e-6 <= t <= 82.55e-6 else 0.8031 if 123.45e-6 <= t <= 125.55e-6 else 0.9


def test_reset_cycle_windows_follow_each_done(tmp_path):
    found = run_reset(reset_record(tmp_path / "r1.dat", two_levels))
    assert found["vout_cal_first"] == pytest.approx(0.7984, abs=1e-5)
    assert found["vout_cal_second"] == pytest.approx(0.8031, abs=1e-5)
    assert found["first_done_us"] == pytest.approx(78.5, abs=0.01)
    assert found["second_done_us"] == pytest.approx(121.5, abs=0.01)


def test_reset_cycle_window_past_the_record_fails(tmp_path):
    path = reset_record(tmp_path / "r2.dat", two_levels, end=125e-6)
    with pytest.raises(figures.BadRecord, match="outside the record"):
        run_reset(path)


def test_reset_cycle_search_that_never_ends_fails(tmp_path):
    path = reset_record(tmp_path / "r3.dat", two_levels, dones=(78.5e-6, 2.0))
    with pytest.raises(figures.BadRecord, match="done 1 times"):
        run_reset(path)


def test_reset_cycle_done_before_release_fails(tmp_path):
    path = reset_record(tmp_path / "r4.dat", two_levels, dones=(50e-6, 121.5e-6))
    with pytest.raises(figures.BadRecord, match="once after each release"):
        run_reset(path)


def test_reset_cycle_printed_lines(tmp_path, capsys):
    assert figures.main(["--reset-cycle", str(reset_record(tmp_path / "r5.dat", two_levels))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["vout_cal_second"]) == pytest.approx(0.8031, abs=1e-5)


def test_reset_cycle_missing_done_column_fails(tmp_path, capsys):
    path = reset_record(tmp_path / "r6.dat", two_levels, names=["time", "v(vout)", "v(rst_n)", "v(other)"])
    assert figures.main(["--reset-cycle", str(path)]) == 1
    assert "no column done" in capsys.readouterr().err
