"""Known-answer tests of the converter figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import figures  # noqa: E402

STEP = 20e-12


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def write(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.12e")
    return path


def ripple(time, amplitude):
    """A triangle of the switching period, mean zero."""
    phase = (time / figures.PERIOD) % 1
    return amplitude * (2 * np.abs(2 * phase - 1) - 1)


def step_output(time, dip, bump, rise_at=1.0e-6, fall_at=2.2e-6, tau=100e-9):
    """1.2 V with a dip after rise_at and a bump after fall_at, each decaying with tau."""
    vout = np.full_like(time, 1.2)
    after = time >= rise_at
    vout[after] -= dip * np.exp(-(time[after] - rise_at) / tau) * (time[after] < fall_at)
    after = time >= fall_at
    vout[after] += bump * np.exp(-(time[after] - fall_at) / tau)
    return vout


# load step

def test_load_step_known_dip_and_bump():
    time = grid(3.4e-6)
    result = figures.load_step({"time": time, "vout": step_output(time, 0.040, 0.025)}, 1.0e-6, 2.2e-6, 3.4e-6)
    assert result["dev_rise_mv"] == pytest.approx(40, abs=0.1)
    assert result["dev_fall_mv"] == pytest.approx(25, abs=0.1)
    # exp(-t/tau) falls to 12 mV at tau ln(40/12) and tau ln(25/12)
    assert result["recovery_rise_ns"] == pytest.approx(100 * math.log(40 / 12), abs=0.5)
    assert result["recovery_fall_ns"] == pytest.approx(100 * math.log(25 / 12), abs=0.5)


def test_load_step_directions_not_swapped():
    time = grid(3.4e-6)
    first = figures.load_step({"time": time, "vout": step_output(time, 0.030, 0.045)}, 1.0e-6, 2.2e-6, 3.4e-6)
    second = figures.load_step({"time": time, "vout": step_output(time, 0.045, 0.030)}, 1.0e-6, 2.2e-6, 3.4e-6)
    assert first["dev_rise_mv"] == pytest.approx(30, abs=0.1) and first["dev_fall_mv"] == pytest.approx(45, abs=0.1)
    assert second["dev_rise_mv"] == pytest.approx(45, abs=0.1) and second["dev_fall_mv"] == pytest.approx(30, abs=0.1)
    assert first["recovery_rise_ns"] < first["recovery_fall_ns"]
    assert second["recovery_rise_ns"] > second["recovery_fall_ns"]


def test_recovery_counts_a_late_excursion():
    time = grid(3.4e-6)
    vout = step_output(time, 0.040, 0.020)
    late = (time > 1.6e-6) & (time < 1.61e-6)
    vout[late] -= 0.020
    result = figures.load_step({"time": time, "vout": vout}, 1.0e-6, 2.2e-6, 3.4e-6)
    assert result["recovery_rise_ns"] == pytest.approx(610, abs=1)


def test_recovery_against_the_final_mean_with_ripple():
    time = grid(3.4e-6)
    vout = 1.2 + ripple(time, 0.006)
    vout[time >= 1.0e-6] -= 0.010  # a new level, not a deviation to recover from
    result = figures.load_step({"time": time, "vout": vout}, 1.0e-6, 2.2e-6, 3.4e-6)
    assert result["recovery_rise_ns"] == pytest.approx(0, abs=0.1)
    assert result["dev_rise_mv"] == pytest.approx(16, abs=0.2)


# steady state

def steady_waves(time, pvin_ma=60.0, avin_ma=1.5, vout=1.2, iload=0.15):
    return {
        "time": time, "vout": np.full_like(time, vout) + ripple(time, 0.005), "iload": np.full_like(time, iload),
        "v_pvin": np.full_like(time, 3.3), "i_pvin": np.full_like(time, pvin_ma * 1e-3),
        "v_avin": np.full_like(time, 3.3), "i_avin": np.full_like(time, avin_ma * 1e-3),
        "v_vddl": np.full_like(time, 1.2), "i_vddl": np.full_like(time, 0.0),
    }


def test_steady_efficiency_error_and_ripple():
    time = grid(1.5e-6)
    result = figures.steady(steady_waves(time, vout=1.212), 1.0e-6, 1.5e-6, 1.2)
    assert result["efficiency_pct"] == pytest.approx(100 * 1.212 * 0.15 / (3.3 * 0.0615), rel=2e-3)
    assert result["vout_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["ripple_mv"] == pytest.approx(10, abs=0.1)


def test_steady_error_sign_and_setting():
    time = grid(1.5e-6)
    low = figures.steady(steady_waves(time, vout=0.99), 1.0e-6, 1.5e-6, 1.0)
    assert low["vout_error_pct"] == pytest.approx(-1.0, abs=0.01)


def test_pump_fires_counts_both_enables():
    time = grid(1.5e-6)
    source = np.where((time > 1.1e-6) & (time < 1.12e-6), 1.2, 0.0)
    sink = np.where(((time > 1.2e-6) & (time < 1.21e-6)) | ((time > 1.3e-6) & (time < 1.31e-6)), 1.2, 0.0)
    result = figures.pump_fires({"time": time, "src_en": source, "snk_en": sink}, 1.0e-6, 1.5e-6, 0.6)
    assert result["pump_fires"] == 3
    swapped = figures.pump_fires({"time": time, "src_en": sink, "snk_en": source}, 1.0e-6, 1.5e-6, 0.6)
    assert swapped["pump_fires"] == 3


def test_stress_picks_the_largest_of_unequal_values():
    time = grid(100e-9)
    base = {"time": time, "v_pvin": np.full_like(time, 3.3), "v_pgnd": np.zeros_like(time),
            "v_sw": np.where(time < 50e-9, 3.6, -0.4), "v_pg": np.full_like(time, 0.1), "v_ng": np.full_like(time, 3.2)}
    result = figures.stress(base, 0, 100e-9)
    assert result["hs_vds_max_v"] == pytest.approx(3.7)
    assert result["ls_vds_max_v"] == pytest.approx(3.6)
    assert result["hs_vgs_max_v"] == pytest.approx(3.2)
    assert result["ls_vgs_max_v"] == pytest.approx(3.2)
    reverse = dict(base, v_sw=np.where(time < 50e-9, -0.4, 3.6))
    assert figures.stress(reverse, 0, 100e-9)["hs_vds_max_v"] == pytest.approx(3.7)


def test_settle_from_enable():
    time = grid(2.5e-6)
    vout = np.where(time < 100e-9, 0.0, 1.2 * (1 - np.exp(-(time - 100e-9) / 200e-9)))
    settled, final = figures.settle({"time": time, "vout": vout}, 100e-9, 2.5e-6)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert settled == pytest.approx(200 * math.log(50), abs=1)


# loop gain

def loop_waves(crossover, margin, tones=(3.125e6, 6.25e6, 12.5e6)):
    """x = injected tones; y = -T x with |T| = crossover / f and the given margin everywhere."""
    time = grid(1.64e-6)
    x = np.zeros_like(time)
    y = np.zeros_like(time)
    for frequency in tones:
        gain = crossover / frequency
        phase = math.radians(margin - 180)
        x += 0.005 * np.sin(2 * math.pi * frequency * time)
        y -= 0.005 * gain * np.sin(2 * math.pi * frequency * time + phase)
    return {"time": time, "vout_s": x, "vsense": y}


def test_loop_gain_known_crossover_and_margin():
    result = figures.loop_gain(loop_waves(8e6, 55), (3.125e6, 6.25e6, 12.5e6), 1.0e-6, 1.64e-6)
    assert result["crossover_mhz"] == pytest.approx(8, rel=0.01)
    assert result["phase_margin_deg"] == pytest.approx(55, abs=0.5)


def test_loop_gain_sign_of_the_margin():
    low = figures.loop_gain(loop_waves(5e6, 20), (3.125e6, 6.25e6, 12.5e6), 1.0e-6, 1.64e-6)
    high = figures.loop_gain(loop_waves(5e6, 80), (3.125e6, 6.25e6, 12.5e6), 1.0e-6, 1.64e-6)
    assert low["phase_margin_deg"] == pytest.approx(20, abs=0.5)
    assert high["phase_margin_deg"] == pytest.approx(80, abs=0.5)
    unstable = figures.loop_gain(loop_waves(5e6, -10), (3.125e6, 6.25e6, 12.5e6), 1.0e-6, 1.64e-6)
    assert unstable["phase_margin_deg"] == pytest.approx(-10, abs=0.5)


def test_loop_gain_without_a_crossing_fails():
    with pytest.raises(figures.BadInput):
        figures.loop_gain(loop_waves(50e6, 60), (3.125e6, 6.25e6, 12.5e6), 1.0e-6, 1.64e-6)


# bad input

def test_missing_file_fails(tmp_path):
    assert figures.main(["load_step", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "load_step.txt").write_text("time vout\n0 1.2\n1e-9 abc\n2e-9 1.2\n")
    assert figures.main(["load_step", "--folder", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path):
    time = grid(3.4e-6)
    write(tmp_path / "load_step.txt", {"time": time, "v_out": np.full_like(time, 1.2)})
    assert figures.main(["load_step", "--folder", str(tmp_path)]) == 1


def test_short_run_fails(tmp_path):
    time = grid(2.0e-6)
    write(tmp_path / "load_step.txt", {"time": time, "vout": np.full_like(time, 1.2)})
    assert figures.main(["load_step", "--folder", str(tmp_path)]) == 1


def test_command_prints_figures(tmp_path, capsys):
    time = grid(3.4e-6)
    waves = {"time": time, "vout": step_output(time, 0.040, 0.025), "v_pvin": np.full_like(time, 3.3),
             "v_pgnd": np.zeros_like(time), "v_sw": np.full_like(time, 1.2), "v_pg": np.full_like(time, 3.3),
             "v_ng": np.zeros_like(time)}
    write(tmp_path / "load_step.txt", waves)
    assert figures.main(["load_step", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["dev_rise_mv"]) == pytest.approx(40, abs=0.2)
