"""Known-answer tests of the mode-change figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import figures  # noqa: E402
from wavefiles import pulse, write  # noqa: E402
import mode_changes  # noqa: E402

STEP = 0.1e-9


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)






def logic(time):
    """Supplies at their rails and every pump enable low."""
    return {"v_avin": np.full_like(time, 3.3), "v_vddl": np.full_like(time, 1.2),
            "src_en_h": np.zeros_like(time), "snk_en_h": np.zeros_like(time),
            "vddl_src_en": np.zeros_like(time), "vddl_snk_en": np.zeros_like(time)}


def swing(time, change, start, peak, final, ramp=100e-9):
    """start until change, a straight ramp to peak over ramp, then straight to final over ramp."""
    return np.interp(time, [0, change, change + ramp, change + 2 * ramp, time[-1]], [start, start, peak, final, final])


def vsel_waves():
    """Down to 1.0 V with a 15 mV undershoot, up to 1.2 V with a 10 mV overshoot."""
    time = grid(mode_changes.VSEL_END)
    down = swing(time, mode_changes.VSEL_DOWN, 1.2, 0.985, 1.0)
    up = swing(time, mode_changes.VSEL_UP, 1.0, 1.21, 1.2)
    vout = np.where(time < mode_changes.VSEL_UP, down, up)
    return {"time": time, "vout": vout} | logic(time)


def test_signed_worst_in_both_orders():
    assert mode_changes.signed_worst(np.array([0.01, -0.02])) == -0.02
    assert mode_changes.signed_worst(np.array([-0.02, 0.01])) == -0.02
    assert mode_changes.signed_worst(np.array([0.02, -0.01])) == 0.02
    assert mode_changes.signed_worst(np.array([-0.01, 0.02])) == 0.02


def test_deviation_counts_from_the_crossing_and_keeps_the_sign():
    waves = vsel_waves()
    time, vout = waves["time"], waves["vout"]
    down = mode_changes.deviation(time, vout, mode_changes.VSEL_DOWN, mode_changes.VSEL_UP, 1.0, True)
    up = mode_changes.deviation(time, vout, mode_changes.VSEL_UP, mode_changes.VSEL_END, 1.2, True)
    assert down == pytest.approx(-0.015, abs=1e-6)
    assert up == pytest.approx(0.010, abs=1e-6)


@pytest.mark.parametrize("first, second, worst", [(0.008, -0.012, -0.012), (-0.012, 0.008, -0.012),
                                                  (-0.008, 0.012, 0.012), (0.012, -0.008, 0.012)])
def test_deviation_picks_the_larger_excursion_in_either_order(first, second, worst):
    time = grid(1e-6)
    vout = np.interp(time, [0, 0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 1e-6], [1.2, 1.2, 1.2 + first, 1.2, 1.2 + second, 1.2])
    assert mode_changes.deviation(time, vout, 0.2e-6, 1e-6, 1.2, False) == pytest.approx(worst, abs=1e-6)


def test_deviation_of_an_output_that_never_reaches_the_setting():
    """Down from 1.2 V to 1.005 V, then up to 1.01 V: the worst after the closest approach is +10 mV."""
    time = grid(1e-6)
    vout = np.interp(time, [0, 0.3e-6, 0.4e-6, 0.6e-6, 0.7e-6, 1e-6], [1.2, 1.2, 1.005, 1.005, 1.01, 1.01])
    assert mode_changes.deviation(time, vout, 0.3e-6, 1e-6, 1.0, True) == pytest.approx(0.010, abs=1e-6)
    assert mode_changes.deviation(time, vout, 0.3e-6, 1e-6, 1.0, False) == pytest.approx(0.2, abs=1e-6)


def test_settling_of_both_vsel_changes():
    waves = vsel_waves()
    time, vout = waves["time"], waves["vout"]
    # the down ramp falls 215 mV in 100 ns and enters 1.0 V +- 20 mV after 180/215 of it
    down, final = mode_changes.settling(time, vout, mode_changes.VSEL_DOWN, mode_changes.VSEL_UP, True)
    assert final == pytest.approx(1.0, abs=1e-9)
    assert 1e9 * down == pytest.approx(100 * 180 / 215, abs=0.01)
    # the up ramp rises 210 mV in 100 ns and enters 1.2 V +- 24 mV after 176/210 of it
    up, final = mode_changes.settling(time, vout, mode_changes.VSEL_UP, mode_changes.VSEL_END, True)
    assert final == pytest.approx(1.2, abs=1e-9)
    assert 1e9 * up == pytest.approx(100 * 176 / 210, abs=0.01)


def test_settling_with_the_fixed_band():
    """A 40 mV droop that recovers in 100 ns comes back within 12 mV 70 ns after its bottom."""
    time = grid(1.3e-6)
    vout = swing(time, 0.3e-6, 1.2, 1.16, 1.2)
    span, final = mode_changes.settling(time, vout, 0.3e-6, 1.3e-6, False)
    assert 1e9 * span == pytest.approx(170, abs=0.01)
    assert mode_changes.deviation(time, vout, 0.3e-6, 1.3e-6, 1.2, False) == pytest.approx(-0.04, abs=1e-6)


def test_settling_fails_on_a_moving_or_late_output():
    time = grid(1.3e-6)
    moving = 1.2 + 0.1 * (time - 1.3e-6) / 1e-6
    with pytest.raises(figures.BadInput):
        mode_changes.settling(time, moving, 0.3e-6, 1.3e-6, False)
    late = np.where(time < 1.25e-6, 1.1, 1.2)
    with pytest.raises(figures.BadInput):
        mode_changes.settling(time, late, 0.3e-6, 1.3e-6, False)


def test_pump_pulses_count_rising_edges_after_the_change_only():
    waves = vsel_waves()
    time = waves["time"]
    change = mode_changes.VSEL_DOWN
    source = (pulse(time, 0.1e-6, 0.11e-6, 3.3) + pulse(time, change - 5e-9, change + 5e-9, 3.3) + pulse(time, 0.5e-6, 0.51e-6, 3.3)
              + pulse(time, 0.7e-6, 0.71e-6, 3.3) + pulse(time, 1.5e-6, 1.51e-6, 3.3))
    sink = pulse(time, 0.9e-6, 0.91e-6, 3.3)
    waves["src_en_h"], waves["snk_en_h"] = source, sink
    figures_down = {}
    for part in mode_changes.change_figures(waves, "vsel_change_down", change, mode_changes.VSEL_UP, 1.0, True):
        figures_down |= part()
    # two source pulses and one sink pulse start inside the down change; the one across it does not count
    assert figures_down["vsel_change_down_pump_pulses"] == 3


def test_whole_run_through_main(tmp_path, capsys):
    write(tmp_path, vsel_waves())
    assert mode_changes.main(["vsel_change", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vsel_change_down_deviation_mv"]) == pytest.approx(-15, abs=1e-3)
    assert float(printed["vsel_change_up_deviation_mv"]) == pytest.approx(10, abs=1e-3)
    assert float(printed["vsel_change_down_settle_ns"]) == pytest.approx(100 * 180 / 215, abs=0.01)
    assert float(printed["vsel_change_up_pump_pulses"]) == 0


def test_a_missing_vector_fails(tmp_path, capsys):
    waves = vsel_waves()
    del waves["vout"]
    write(tmp_path, waves)
    assert mode_changes.main(["vsel_change", "--folder", str(tmp_path)]) == 1
    assert "vout" in capsys.readouterr().err


def test_a_missing_or_garbled_file_fails(tmp_path):
    assert mode_changes.main(["clock_pause", "--folder", str(tmp_path)]) == 1
    (tmp_path / "waves.txt").write_text("time vout\n0 1.2\n1e-9 1.2\n2e-9 one\n")
    assert mode_changes.main(["clock_pause", "--folder", str(tmp_path)]) == 1


def test_a_run_cut_short_fails(tmp_path):
    """A run that stopped at 1 us cannot give the up change's figures."""
    waves = vsel_waves()
    short = waves["time"] <= 1e-6
    write(tmp_path, {name: values[short] for name, values in waves.items()})
    assert mode_changes.main(["vsel_change", "--folder", str(tmp_path)]) == 1


def test_settling_to_the_wrong_value_fails(tmp_path, capsys):
    """A droop that ends 20 mV low is steady, but not back at its setting."""
    time = grid(mode_changes.PAUSE_END)
    waves = {"time": time, "vout": swing(time, mode_changes.PAUSE_AT, 1.2, 1.1, 1.18)} | logic(time)
    write(tmp_path, waves)
    assert mode_changes.main(["clock_pause", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "clock_pause_final_v = 1.18" in captured.out
    assert "clock_pause_deviation_mv = -100" in captured.out
    assert "-20.0 mV" in captured.err
    assert "settle_ns" not in captured.out
