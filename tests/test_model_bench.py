import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UT = bench.thermal_voltage(25.0)


def inversion_law(drive, i_spec, threshold, n, theta=0.0, ut=UT):
    shape = np.log1p(np.exp((drive - threshold) / (2 * n * ut)))
    return i_spec * shape ** 2 / (1 + theta * shape)


def alternating(count, amplitude):
    """Factors exp(+a) and exp(-a) in turn, which no smooth law absorbs, so the fit's rms is a."""
    return np.exp(amplitude * np.where(np.arange(count) % 2, 1.0, -1.0))


# records

def test_table_reads_named_columns():
    table = bench.read_table(CASES / "model_chain.dat", ["isense", "ipass"])
    assert table["v-sweep"][0] == pytest.approx(0.1)
    assert table["ipass"][1] == pytest.approx(2.5e-3)
    assert table["isense"][2] == pytest.approx(3.0e-5)


def test_table_without_a_column_fails():
    with pytest.raises(bench.BenchError, match="without .*vboost"):
        bench.read_table(CASES / "model_chain.dat", ["ipass", "vboost"])


def test_garbled_table_fails():
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.read_table(CASES / "model_chain_garbled.dat", ["ipass"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such record"):
        bench.read_table(tmp_path / "chain_dc.dat", ["ipass"])


def test_echoes_are_read_by_point_and_name():
    found = bench.read_echoes(CASES / "model_echoes.txt", [("light", "c_gate_low"), ("heavy", "c_gate_low")])
    assert found[("light", "c_gate_low")] == pytest.approx(18.9e-12)
    assert found[("heavy", "c_gate_low")] == pytest.approx(19.0e-12)


def test_an_empty_echo_fails():
    with pytest.raises(bench.BenchError, match="nothing echoed for all vg_heavy"):
        bench.read_echoes(CASES / "model_echoes.txt", [("all", "vg_heavy")])


def test_a_garbled_echo_fails():
    with pytest.raises(bench.BenchError, match="light g_gate_high"):
        bench.read_echoes(CASES / "model_echoes.txt", [("light", "g_gate_high")])


# fits

def test_inversion_fit_recovers_a_known_law():
    drive = np.linspace(0.2, 0.7, 120)
    fitted = bench.fit_inversion("pass", drive, inversion_law(drive, 2e-3, 0.45, 1.3, 0.4), UT,
                                 thetas=np.arange(0.0, 1.0, 0.02))
    assert fitted["v_threshold"] == pytest.approx(0.45, abs=0.003)
    assert fitted["n"] == pytest.approx(1.3, abs=0.011)
    assert fitted["theta"] == pytest.approx(0.4, abs=0.021)
    assert fitted["i_spec"] == pytest.approx(2e-3, rel=0.05)
    assert fitted["fit_rms"] < 0.003


@pytest.mark.parametrize("threshold, n, clipped", [(0.45, 0.9, "n = 1 "), (0.45, 2.3, "n = 1.99 "),
                                                   (1.05, 1.3, "threshold = 0.998 ")])
def test_inversion_fit_clipped_at_an_edge_fails(threshold, n, clipped):
    drive = np.linspace(0.2, 0.7, 120)
    with pytest.raises(bench.BenchError, match=f"pass fit is clipped: {clipped}"):
        bench.fit_inversion("pass", drive, inversion_law(drive, 2e-3, threshold, n), UT)


@pytest.mark.parametrize("theta, clipped", [(0.8, "theta = 0.5 "), (0.0, "theta = 0.1 ")])
def test_inversion_fit_clipped_in_theta_fails(theta, clipped):
    drive = np.linspace(0.2, 0.9, 140)
    with pytest.raises(bench.BenchError, match=f"clipped: {clipped}"):
        bench.fit_inversion("pass", drive, inversion_law(drive, 2e-3, 0.45, 1.3, theta), UT,
                            thetas=np.arange(0.1, 0.51, 0.1))


def test_inversion_fit_rms_against_its_bound():
    drive = np.linspace(0.2, 0.7, 120)
    current = inversion_law(drive, 2e-3, 0.45, 1.3)
    fitted = bench.fit_inversion("pass", drive, current * alternating(120, 0.02), UT)
    assert fitted["fit_rms"] == pytest.approx(0.02, rel=0.01)
    assert fitted["n"] == pytest.approx(1.3, abs=0.011)
    with pytest.raises(bench.BenchError, match="pass fit misses its sweep by 0.04 rms"):
        bench.fit_inversion("pass", drive, current * alternating(120, 0.04), UT)


def test_diode_fit_keeps_to_saturation():
    hot = bench.thermal_voltage(85.0)
    voltage = np.linspace(0.02, 0.3, 141)
    current = inversion_law(voltage, 5e-5, 0.17, 1.2, ut=hot) * (1 - np.exp(-voltage / hot))
    fitted = bench.fit_diode(voltage, current, hot)
    assert fitted["n_diode"] == pytest.approx(1.2, abs=0.05)
    assert fitted["v_diode"] == pytest.approx(0.17, abs=0.01)
    assert fitted["i_diode"] == pytest.approx(5e-5, rel=0.2)
    usable = (current > 0.3e-6) & (current < 100e-6)
    with pytest.raises(bench.BenchError, match="diode fit is clipped: n = 1 "):
        bench.fit_inversion("diode", voltage[usable], current[usable], hot)


def test_diode_fit_without_saturated_points_fails():
    hot = bench.thermal_voltage(85.0)
    voltage = np.linspace(0.02, 0.12, 51)
    current = inversion_law(voltage, 5e-5, 0.17, 1.2, ut=hot) * (1 - np.exp(-voltage / hot))
    with pytest.raises(bench.BenchError, match="fewer than 10 points"):
        bench.fit_diode(voltage, current, hot)


def test_pass_fit_finds_the_early_voltage():
    vdd, v_early = 1.2, 0.6
    gate = np.linspace(0.1, 1.0, 200)
    channel = inversion_law(vdd - gate, 2e-3, 0.45, 1.3, 0.4)
    high = channel * (1 + (vdd - 0.8) / v_early)
    low = channel * (1 + (vdd - 0.65) / v_early)
    fitted = bench.fit_pass(gate, high, low, vdd, UT)
    assert fitted["v_early"] == pytest.approx(v_early, rel=1e-3)
    assert fitted["v_threshold"] == pytest.approx(0.45, abs=0.003)


def test_pass_fit_refuses_a_falling_drain_law():
    gate = np.linspace(0.1, 1.0, 200)
    current = inversion_law(1.2 - gate, 2e-3, 0.45, 1.3)
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.fit_pass(gate, current, 0.9 * current, 1.2, UT)


def test_replica_fit_recovers_ratio_and_cap():
    channel = np.geomspace(30e-6, 7e-3, 80)
    sense = 70e-6 * np.tanh(channel / (41 * 70e-6))
    fitted = bench.fit_replica(channel, sense)
    assert fitted["n_replica"] == pytest.approx(41, rel=0.02)
    assert fitted["i_cap"] == pytest.approx(70e-6, rel=0.03)


@pytest.mark.parametrize("ratio, cap, clipped", [(41, 2e-6, "cap = 5e-06 "), (41, 3e-3, "cap = 0.001 "),
                                                (6, 70e-6, "ratio = 10 ")])
def test_replica_fit_clipped_at_an_edge_fails(ratio, cap, clipped):
    channel = np.geomspace(30e-6, 7e-3, 80)
    with pytest.raises(bench.BenchError, match=f"replica fit is clipped: {clipped}"):
        bench.fit_replica(channel, cap * np.tanh(channel / (ratio * cap)))


def test_replica_fit_rms_against_its_bound():
    channel = np.geomspace(30e-6, 7e-3, 80)
    sense = 70e-6 * np.tanh(channel / (41 * 70e-6))
    fitted = bench.fit_replica(channel, sense * alternating(80, 0.06))
    assert fitted["n_replica"] == pytest.approx(41, rel=0.02)
    with pytest.raises(bench.BenchError, match="replica fit misses its sweep by 0.15 rms"):
        bench.fit_replica(channel, sense * alternating(80, 0.15))


def test_boost_fit_recovers_base_and_gain():
    sense = np.linspace(0, 80e-6, 81)
    fitted = bench.fit_boost(sense, 1.2e-6 + 1.1 * sense, 40e-6)
    assert fitted["i_base"] == pytest.approx(1.2e-6, rel=1e-6)
    assert fitted["k_boost"] == pytest.approx(1.1, rel=1e-6)


def test_boost_fit_refuses_a_falling_tail():
    sense = np.linspace(0, 80e-6, 81)
    with pytest.raises(bench.BenchError, match="does not grow"):
        bench.fit_boost(sense, 50e-6 - 0.5 * sense, 40e-6)


def test_ota_fit_reads_the_tanh_slope():
    difference = np.arange(0.6, 0.9005, 0.001)
    current = 1.1e-6 * np.tanh(-(difference - 0.752) / (2 * 1.25 * UT))
    fitted = bench.fit_ota(difference, current, 0.752, UT)
    assert fitted["n_ota"] == pytest.approx(1.25, rel=0.03)
    assert fitted["i_saturated"] == pytest.approx(1.1e-6, rel=0.03)


def test_ota_fit_refuses_the_wrong_sign():
    difference = np.arange(0.6, 0.9005, 0.001)
    current = 1.1e-6 * np.tanh((difference - 0.752) / (2 * 1.25 * UT))
    with pytest.raises(bench.BenchError, match="does not fall"):
        bench.fit_ota(difference, current, 0.752, UT)


# time constants

def test_settling_time_of_a_known_exponential():
    time = np.arange(0, 1e-6, 0.1e-9)
    rise = np.where(time < 100e-9, 0.0, 5e-6 * (1 - np.exp(-(time - 100e-9) / 20e-9)))
    assert bench.settling_time(time, rise, 100e-9) == pytest.approx(20e-9, rel=0.01)


def test_settling_time_of_a_falling_step():
    time = np.arange(0, 1e-6, 0.1e-9)
    fall = np.where(time < 100e-9, 2.0, 1.0 + np.exp(-(time - 100e-9) / 40e-9))
    assert bench.settling_time(time, fall, 100e-9) == pytest.approx(40e-9, rel=0.01)


def test_settling_time_of_a_still_record_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(bench.BenchError, match="does not move"):
        bench.settling_time(time, np.ones_like(time), 100e-9)


def test_mirror_law_from_two_tails():
    tau, exponent = bench.mirror_law((1e-6, 90e-9), (40e-6, 9e-9))
    assert tau == pytest.approx(90e-9)
    assert exponent == pytest.approx(math.log(10) / math.log(40))


def test_mirror_law_refuses_tails_in_the_wrong_order():
    with pytest.raises(bench.BenchError):
        bench.mirror_law((40e-6, 9e-9), (1e-6, 90e-9))


# figures

def test_droop_error_in_both_orders():
    assert bench.droop_error_pct(0.12, 0.10) == pytest.approx(20.0)
    assert bench.droop_error_pct(0.10, 0.12) == pytest.approx(100 * 0.02 / 0.12)


def test_droop_error_refuses_a_negative_droop():
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.droop_error_pct(-0.01, 0.1)


def test_droop_is_read_from_the_deck_output():
    assert bench.droop_of(CASES / "model_step.txt") == pytest.approx(0.1348443)


def test_a_log_without_droop_fails():
    with pytest.raises(bench.BenchError, match="no droop_v"):
        bench.droop_of(CASES / "model_echoes.txt")


def test_load_step_decks_differ_only_in_the_regulator(tmp_path):
    circuit, model = bench.load_step_decks(tmp_path)
    circuit_lines, model_lines = circuit.read_text().splitlines(), model.read_text().splitlines()
    assert not any(line.startswith("nregulator") for line in circuit_lines)
    assert sum(line.startswith("xregulator ") for line in circuit_lines) == 1
    assert sum(line.startswith("nregulator ") for line in model_lines) == 1
    assert not any(line.startswith("xregulator ") for line in model_lines)
    shared = [line for line in circuit_lines[1:] if not line.startswith((".include", "xregulator"))]
    assert shared == [line for line in model_lines[1:]
                      if not line.startswith((".include", "nregulator", "rtap"))]
    assert not any(line.startswith((".lib", ".param vdd")) for line in circuit_lines + model_lines)


def test_output_room_of_a_sourcing_output():
    voltage = np.arange(0, 1.2001, 0.002)
    current = -1.1e-6 * np.tanh((1.2 - voltage) / 0.06)
    assert bench.output_room(voltage, current, 1.2) == pytest.approx(0.06, abs=0.002)


def test_output_room_of_a_sinking_output():
    voltage = np.arange(0, 1.2001, 0.002)
    current = 1.1e-6 * np.tanh(voltage / 0.03)
    assert bench.output_room(voltage, current, 1.2) == pytest.approx(0.03, abs=0.002)


def test_an_output_without_current_fails():
    voltage = np.arange(0, 1.2001, 0.002)
    with pytest.raises(bench.BenchError, match="no current"):
        bench.output_room(voltage, np.zeros_like(voltage), 1.2)


def test_a_garbled_droop_fails(tmp_path):
    log = tmp_path / "step.log"
    log.write_text("droop_v = 1.3484O30000e-01\n")
    with pytest.raises(bench.BenchError, match="droop_v is"):
        bench.droop_of(log)


def test_a_clipped_fit_fails_the_bench(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")

    def clipped(folder, vdd, temp):
        drive = np.linspace(0.2, 0.7, 120)
        return bench.fit_inversion("diode", drive, inversion_law(drive, 5e-5, 0.45, 0.9), UT)

    monkeypatch.setattr(bench, "characterise", clipped)
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert "diode fit is clipped: n = 1 " in captured.err
    assert "droop_error_pct" not in captured.out


def replica_sweep(descending=False):
    passing = np.linspace(20e-6, 8e-3, 200)
    sense = np.minimum(passing / 80, 60e-6)
    tail = 2e-6 + sense
    if descending:
        return passing[::-1], sense[::-1], tail[::-1]
    return passing, sense, tail


@pytest.mark.parametrize("descending", [False, True])
def test_replica_figures_of_a_known_sweep(descending):
    found = bench.replica_figures(*replica_sweep(descending))
    assert found["pass_to_sense_light"] == pytest.approx(80, rel=1e-3)
    assert found["pass_to_sense_heavy"] == pytest.approx(5e-3 / 60e-6, rel=1e-3)
    assert found["tail_light_ua"] == pytest.approx(3.25, rel=1e-3)
    assert found["sense_max_ua"] == pytest.approx(60, rel=1e-6)


def test_replica_figures_need_the_whole_load_range():
    passing, sense, tail = replica_sweep()
    keep = passing < 4e-3
    with pytest.raises(bench.BenchError):
        bench.replica_figures(passing[keep], sense[keep], tail[keep])


def test_replica_figures_refuse_a_dead_sense_branch():
    passing, sense, tail = replica_sweep()
    with pytest.raises(bench.BenchError):
        bench.replica_figures(passing, sense * 0, tail)
