"""Known-answer tests of the converter figures."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import figures  # noqa: E402
from wavefiles import pulse, write  # noqa: E402

STEP = 20e-12
RISE_AT = figures.STEP_AT
END = figures.STEP_END


def grid(stop):
    return np.arange(0, stop + STEP / 2, STEP)




def ripple(time, amplitude):
    """A triangle of the switching period, mean zero."""
    phase = (time / figures.PERIOD) % 1
    return amplitude * (2 * np.abs(2 * phase - 1) - 1)




def quiet_logic(time):
    """Supplies at their rails, every pump enable low and every VDDL-side net at VDDL or 0."""
    waves = {"v_avin": np.full_like(time, 3.3), "v_vddl": np.full_like(time, 1.2),
             "src_en_h": np.zeros_like(time), "snk_en_h": np.zeros_like(time),
             "vddl_src_en": np.zeros_like(time), "vddl_snk_en": np.zeros_like(time),
             "above_h": np.zeros_like(time), "below_h": np.zeros_like(time), "i_pump": np.zeros_like(time)}
    for net in figures.VDDL_NETS:
        waves.setdefault(f"vddl_{net}", np.full_like(time, 1.2 if net in ("en", "vsel", "por_n") else 0.0))
    return waves


def power_stage(time):
    return {"v_pvin": np.full_like(time, 3.3), "v_pgnd": np.zeros_like(time), "v_sw": np.full_like(time, 1.2),
            "v_hs_gate": np.full_like(time, 4.4), "v_hs_source": np.full_like(time, 1.2), "v_ng": np.zeros_like(time)}


def step_output(time, dip=0.0, bump=0.0, step=RISE_AT, tau=100e-9):
    """1.2 V with a dip or a bump after step, decaying with tau."""
    vout = np.full_like(time, 1.2)
    after = time >= step
    vout[after] += (bump - dip) * np.exp(-(time[after] - step) / tau)
    return vout


def lobe(time, start, width, height):
    """Half a sine of the given height between start and start + width, zero elsewhere."""
    inside = (time >= start) & (time <= start + width)
    return np.where(inside, height * np.sin(np.pi * (time - start) / width), 0.0)


def lobe_average(width):
    """A lobe's cycle average at its crest, against its height."""
    x = np.pi * figures.PERIOD / (2 * width)
    return math.sin(x) / x


def step_waves(dip=0.0, bump=0.0, step=RISE_AT):
    time = grid(END)
    return {"time": time, "vout": step_output(time, dip, bump, step)} | quiet_logic(time)


# load steps

def test_deviation_and_recovery_of_a_rise():
    result = figures.load_step(step_waves(dip=0.040), "rise", RISE_AT, END)
    assert result["deviation_mv"] == pytest.approx(40, abs=0.1)
    # exp(-t/tau) falls to 12 mV at tau ln(40/12)
    assert result["recovery_ns"] == pytest.approx(100 * math.log(40 / 12), abs=0.5)


def test_deviation_and_recovery_of_a_fall():
    result = figures.load_step(step_waves(bump=0.025), "fall", RISE_AT, END)
    assert result["deviation_mv"] == pytest.approx(25, abs=0.1)
    assert result["recovery_ns"] == pytest.approx(100 * math.log(25 / 12), abs=0.5)


def test_step_directions_not_swapped():
    dip, bump = step_waves(dip=0.030), step_waves(bump=0.045)
    assert figures.load_step(dip, "rise", RISE_AT, END)["deviation_mv"] == pytest.approx(30, abs=0.1)
    assert figures.load_step(bump, "fall", RISE_AT, END)["deviation_mv"] == pytest.approx(45, abs=0.1)
    # an excursion against the step's own direction counts as well
    assert figures.load_step(bump, "rise", RISE_AT, END)["deviation_mv"] == pytest.approx(45, abs=0.1)
    assert figures.load_step(dip, "fall", RISE_AT, END)["deviation_mv"] == pytest.approx(30, abs=0.1)


@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("first, second, worst", [(-0.030, 0.045, 45), (0.045, -0.030, 45),
                                                  (-0.045, 0.030, 45), (0.030, -0.045, 45)])
def test_deviation_picks_the_larger_excursion_in_either_order(direction, first, second, worst):
    time = grid(END)
    vout = 1.2 + lobe(time, RISE_AT + 10e-9, 40e-9, first) + lobe(time, RISE_AT + 300e-9, 40e-9, second)
    waves = {"time": time, "vout": vout}
    assert figures.load_step(waves, direction, RISE_AT, END)["deviation_mv"] == pytest.approx(worst, abs=0.05)


# first droop and what follows it

def swing(heights, step=RISE_AT, width=60e-9, amplitude=0.006):
    """Lobes of the given heights one after another from 5 ns after the step, on a triangle ripple."""
    time = grid(END)
    vout = 1.2 + ripple(time, amplitude)
    for k, height in enumerate(heights):
        vout += lobe(time, step + 5e-9 + k * width, width, height)
    return {"time": time, "vout": vout}


@pytest.mark.parametrize("direction, sign", [("rise", -1), ("fall", 1)])
def test_first_droop_and_second_excursion(direction, sign):
    waves = swing([0.020 * sign, -0.008 * sign, 0.006 * sign])
    result = figures.excursions(waves, direction, RISE_AT, END)
    crest = lobe_average(60e-9)
    assert result["first_droop_mv"] == pytest.approx(20 * crest, abs=0.01)
    assert result["first_droop_ns"] == pytest.approx(35, abs=0.1)
    assert result["second_excursion_mv"] == pytest.approx(8 * crest, abs=0.01)
    assert result["second_ratio"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("direction, sign", [("rise", -1), ("fall", 1)])
@pytest.mark.parametrize("later, worst", [((-0.006, 0.009), 9), ((-0.009, 0.006), 9), ((-0.004, 0.0), 4)])
def test_second_excursion_takes_the_larger_of_either_sign(direction, sign, later, worst):
    waves = swing([0.018 * sign] + [height * sign for height in later])
    result = figures.excursions(waves, direction, RISE_AT, END)
    assert result["first_droop_mv"] == pytest.approx(18 * lobe_average(60e-9), abs=0.01)
    assert result["second_excursion_mv"] == pytest.approx(worst * lobe_average(60e-9), abs=0.01)
    assert result["second_ratio"] == pytest.approx(worst / 18, abs=1e-3)


def test_second_droop_deeper_than_the_first():
    waves = swing([-0.015, 0.003, -0.030])
    result = figures.excursions(waves, "rise", RISE_AT, END)
    assert result["first_droop_mv"] == pytest.approx(15 * lobe_average(60e-9), abs=0.01)
    assert result["second_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_recovery_from_the_first_droop_is_not_a_second_excursion():
    result = figures.excursions(step_waves(dip=0.040), "rise", RISE_AT, END)
    # the cycle average centred 5 ns after the step is the deepest: the whole first cycle of the dip
    assert result["first_droop_mv"] == pytest.approx(40 * 100 / 10 * (1 - math.exp(-10 / 100)), abs=0.05)
    assert result["first_droop_ns"] == pytest.approx(5, abs=0.05)
    assert result["second_excursion_mv"] < 0.01


def test_first_droop_against_the_step_direction_is_not_taken():
    # a rise whose output first bumps up by less than the turning threshold, then droops
    waves = swing([0.0008, -0.020, 0.004])
    result = figures.excursions(waves, "rise", RISE_AT, END)
    assert result["first_droop_mv"] == pytest.approx(20 * lobe_average(60e-9), abs=0.01)
    # the same output read as a fall has its first extremum in the small bump, below the threshold,
    # so the first turn it can take is the crest at +4 mV
    fall = figures.excursions(waves, "fall", RISE_AT, END)
    assert fall["first_droop_mv"] == pytest.approx(4 * lobe_average(60e-9), abs=0.01)


def test_output_that_never_turns_back_fails():
    time = grid(END)
    vout = np.where(time > RISE_AT, 1.2 - 20.0 * (time - RISE_AT), 1.2)
    with pytest.raises(figures.BadInput):
        figures.excursions({"time": time, "vout": vout}, "rise", RISE_AT, END)


def test_excursions_without_the_output_fail():
    waves = swing([-0.020, 0.008])
    del waves["vout"]
    with pytest.raises(figures.BadInput):
        figures.excursions(waves, "rise", RISE_AT, END)


def test_excursions_of_a_garbled_output_fail(tmp_path, capsys):
    waves = full_step()
    waves["vout"] = np.where(waves["time"] > 0.4e-6, np.nan, waves["vout"])
    write(tmp_path, waves)
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1
    assert "second_ratio" not in capsys.readouterr().out


def test_step_follows_the_phase():
    waves = step_waves(dip=0.040, step=RISE_AT + 5e-9)
    late = figures.load_step(waves, "rise", RISE_AT + 5e-9, END)
    assert late["recovery_ns"] == pytest.approx(100 * math.log(40 / 12), abs=0.5)
    early = figures.load_step(waves, "rise", RISE_AT, END)
    assert early["recovery_ns"] == pytest.approx(late["recovery_ns"] + 5, abs=0.5)


def test_recovery_counts_a_late_excursion():
    waves = step_waves(dip=0.040)
    late = (waves["time"] > 0.85e-6) & (waves["time"] < 0.86e-6)
    waves["vout"][late] -= 0.020
    assert figures.load_step(waves, "rise", RISE_AT, END)["recovery_ns"] == pytest.approx(610, abs=1)


def test_recovery_against_the_final_mean_with_ripple():
    waves = step_waves()
    waves["vout"] = 1.2 + ripple(waves["time"], 0.006)
    waves["vout"][waves["time"] >= RISE_AT] -= 0.010  # a new level, not a deviation to recover from
    result = figures.load_step(waves, "rise", RISE_AT, END)
    assert result["recovery_ns"] == pytest.approx(0, abs=0.1)
    assert result["deviation_mv"] == pytest.approx(16, abs=0.2)


def test_output_still_out_at_the_end_gives_the_whole_run():
    waves = step_waves(dip=0.040)
    time = waves["time"]
    late = time > 1.0e-6
    waves["vout"][late] = 1.2 - 0.4e6 * (time[late] - 1.0e-6)  # 20 mV below the final mean at the end
    assert figures.load_step(waves, "rise", RISE_AT, END)["recovery_ns"] == pytest.approx(1000, abs=0.1)


# trip and pump

def pumped(direction, trip_ns=8.0, on=((9.0, 39.0), (60.0, 70.0)), current=0.15, step=RISE_AT):
    """A step whose comparator trips trip_ns after it and whose pump is on over the given spans."""
    rise = direction == "rise"
    waves = step_waves(dip=0.040 if rise else 0.0, bump=0.0 if rise else 0.040, step=step)
    time = waves["time"]
    comparator = "below_h" if rise else "above_h"
    waves[comparator] = pulse(time, step + trip_ns * 1e-9, step + 60e-9, 3.3)
    for start, stop in on:
        for name, rail in (("src_en_h" if rise else "snk_en_h", 3.3), ("vddl_src_en" if rise else "vddl_snk_en", 1.2)):
            waves[name] = waves[name] + pulse(time, step + start * 1e-9, step + stop * 1e-9, rail)
        waves["i_pump"] = waves["i_pump"] + pulse(time, step + start * 1e-9, step + stop * 1e-9,
                                                  current if rise else -current)
    return waves


def test_trip_and_pump_of_a_rise():
    result = figures.pump_action(pumped("rise"), "rise", RISE_AT, END, 1.2)
    assert result["trip_ns"] == pytest.approx(8.0, abs=0.01)
    # one cycle centred on the trip, 3 to 13 ns after the step, of -40 mV exp(-t/100 ns)
    expected = -40 * 100 / 10 * (math.exp(-3 / 100) - math.exp(-13 / 100))
    assert result["trip_mv"] == pytest.approx(expected, abs=0.05)
    assert result["pump_on_ns"] == pytest.approx(40, abs=0.01)
    assert result["pump_nc"] == pytest.approx(0.15 * 40, abs=0.01)


def test_trip_and_pump_of_a_fall():
    result = figures.pump_action(pumped("fall", trip_ns=5.0, on=((6.0, 21.0),)), "fall", RISE_AT, END, 1.2)
    assert result["trip_ns"] == pytest.approx(5.0, abs=0.01)
    expected = 40 * 100 / 10 * (math.exp(0) - math.exp(-10 / 100))
    assert result["trip_mv"] == pytest.approx(expected, abs=0.05)
    assert result["pump_on_ns"] == pytest.approx(15, abs=0.01)
    assert result["pump_nc"] == pytest.approx(-0.15 * 15, abs=0.01)


def test_pump_reads_the_enable_of_its_direction():
    waves = pumped("rise")
    waves["below_h"], waves["above_h"] = waves["above_h"], waves["below_h"]
    with pytest.raises(figures.BadInput):
        figures.pump_action(waves, "rise", RISE_AT, END, 1.2)
    waves["below_h"] = waves["above_h"]
    result = figures.pump_action(waves, "fall", RISE_AT, END, 1.2)
    assert result["pump_on_ns"] == pytest.approx(0, abs=1e-6)


def test_trip_at_the_phase():
    waves = pumped("rise", step=RISE_AT + 5e-9)
    assert figures.pump_action(waves, "rise", RISE_AT + 5e-9, END, 1.2)["trip_ns"] == pytest.approx(8.0, abs=0.01)


def test_comparator_high_before_the_step_fails():
    waves = pumped("rise")
    waves["below_h"] = np.full_like(waves["time"], 3.3)
    with pytest.raises(figures.BadInput):
        figures.pump_action(waves, "rise", RISE_AT, END, 1.2)


def test_comparator_that_never_trips_fails():
    waves = pumped("rise")
    waves["below_h"] = np.zeros_like(waves["time"])
    with pytest.raises(figures.BadInput):
        figures.pump_action(waves, "rise", RISE_AT, END, 1.2)


# enables at mid-rail

@pytest.mark.parametrize("name, rail", [("vddl_src_en", 1.2), ("vddl_snk_en", 1.2), ("src_en_h", 3.3), ("snk_en_h", 3.3)])
def test_enable_at_mid_rail_fails(name, rail):
    waves = pumped("rise")
    time = waves["time"]
    waves[name] = np.where((time > 0.5e-6) & (time < 0.502e-6), rail / 2, waves[name])
    with pytest.raises(figures.BadInput):
        figures.pump_action(waves, "rise", RISE_AT, END, 1.2)
    with pytest.raises(figures.BadInput):
        figures.check_enables(waves)


def test_short_stay_at_mid_rail_passes():
    waves = pumped("rise")
    time = waves["time"]
    waves["src_en_h"] = np.where((time > 0.5e-6) & (time < 0.5008e-6), 1.65, waves["src_en_h"])
    figures.check_enables(waves)


def test_slow_edge_counts_as_mid_rail():
    time = np.linspace(0, 10e-9, 1001)
    ramp = np.clip((time - 2e-9) / 2e-9, 0, 1)  # 1.6 ns between 10% and 90%
    assert figures.longest_stretch(time, (ramp - 0.1) / 0.8) == pytest.approx(1.6e-9, rel=1e-3)
    quick = np.clip((time - 2e-9) / 1e-9, 0, 1)
    assert figures.longest_stretch(time, (quick - 0.1) / 0.8) == pytest.approx(0.8e-9, rel=1e-3)


def test_mid_rail_measured_against_the_rail_at_the_time():
    waves = pumped("rise")
    time = waves["time"]
    # 1.85 V is 56% of a 3.3 V rail but 92% of a rail that has sagged to 2.0 V
    waves["v_avin"] = np.where((time > 0.5e-6) & (time < 0.51e-6), 2.0, 3.3)
    waves["src_en_h"] = np.where((time > 0.5e-6) & (time < 0.51e-6), 1.85, waves["src_en_h"])
    figures.check_enables(waves)
    waves["src_en_h"] = np.where((time > 0.5e-6) & (time < 0.51e-6), 1.0, waves["src_en_h"])
    with pytest.raises(figures.BadInput):
        figures.check_enables(waves)


def test_run_that_stopped_early_fails(tmp_path, capsys):
    waves = full_step()
    stopped = waves["time"] > 0.5e-6
    for name in waves:
        if name != "time":
            waves[name] = np.where(stopped, 0.0, waves[name])
    write(tmp_path, waves)
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1
    assert "pump_on_ns" not in printed(capsys)


def test_high_time_and_charge():
    time = grid(100e-9)
    value = pulse(time, 20e-9, 50e-9, 1.0, edge=2e-9)
    assert figures.high_time(time, value, 0.5, 0, 100e-9) == pytest.approx(30e-9, rel=1e-6)
    assert figures.high_time(time, value, 0.5, 30e-9, 100e-9) == pytest.approx(20e-9, rel=1e-6)
    assert figures.integral(time, value, 0, 100e-9) == pytest.approx(30e-9, rel=1e-6)


# steady state

def steady_waves(time, pvin_ma=60.0, avin_ma=1.5, vout=1.2, iload=0.15, pgnd=0.0):
    return {
        "time": time, "vout": np.full_like(time, vout) + ripple(time, 0.005), "iload": np.full_like(time, iload),
        "v_pvin": np.full_like(time, 3.3), "v_pgnd": np.full_like(time, pgnd), "i_pvin": np.full_like(time, pvin_ma * 1e-3),
        "v_avin": np.full_like(time, 3.3), "i_avin": np.full_like(time, avin_ma * 1e-3),
        "v_vddl": np.full_like(time, 1.2), "i_vddl": np.full_like(time, 0.0),
    }


def test_steady_efficiency_error_ripple_and_controller_current():
    time = grid(0.35e-6)
    result = figures.steady(steady_waves(time, vout=1.212), 0.25e-6, 0.35e-6, 1.2)
    assert result["efficiency_pct"] == pytest.approx(100 * 1.212 * 0.15 / (3.3 * 0.0615), rel=2e-3)
    assert result["vout_error_pct"] == pytest.approx(1.0, abs=0.01)
    assert result["ripple_mv"] == pytest.approx(10, abs=0.1)
    assert result["controller_ma"] == pytest.approx(1.5, abs=1e-6)


def test_steady_power_at_pvin_is_taken_against_pgnd():
    time = grid(0.35e-6)
    result = figures.steady(steady_waves(time, pgnd=0.1), 0.25e-6, 0.35e-6, 1.2)
    assert result["pin_mw"] == pytest.approx(3.2 * 60 + 3.3 * 1.5, rel=1e-6)


def test_steady_error_sign_and_setting():
    time = grid(0.35e-6)
    low = figures.steady(steady_waves(time, vout=0.99), 0.25e-6, 0.35e-6, 1.0)
    assert low["vout_error_pct"] == pytest.approx(-1.0, abs=0.01)


GROUP_WATTS = {"hs_channel": 0.050, "ls_channel": 0.040, "gate_drive": 0.020, "driver": 0.010,
               "boot_supply": 0.003, "decoupling": 0.002, "pump": 0.001}


def loss_waves(time):
    """60 mA from 3.3 V and 1.5 mA of controller, 1.3 V at SW into the 150 mA load at 1.2 V."""
    waves = steady_waves(time)
    waves["vout"] = np.full_like(time, 1.2)
    waves |= {"v_sw": np.full_like(time, 1.3), "i_l": np.full_like(time, 0.15), "v_pump": np.full_like(time, 1.2),
              "i_pump": np.zeros_like(time), "i_hs_sw": np.zeros_like(time), "i_ls_sw": np.zeros_like(time)}
    waves |= {f"p_{group}": np.full_like(time, watts) for group, watts in GROUP_WATTS.items()}
    return waves


def test_losses_add_up_and_the_balance_has_its_sign():
    time = grid(0.35e-6)
    result = figures.losses(loss_waves(time), 0.25e-6, 0.35e-6)
    assert result["filter_mw"] == pytest.approx(15, abs=1e-6)
    assert result["hs_channel_mw"] == pytest.approx(50, abs=1e-6)
    assert result["ls_channel_mw"] == pytest.approx(40, abs=1e-6)
    assert result["controller_mw"] == pytest.approx(4.95, abs=1e-6)
    assert result["diode_mw"] == pytest.approx(0, abs=1e-9)
    parts = 180 + 15 + 1e3 * sum(GROUP_WATTS.values()) + 4.95
    assert result["losses_sum_mw"] == pytest.approx(parts, abs=1e-6)
    # 198 mW in from PVIN and 4.95 mW from AVIN
    assert result["losses_balance_pct"] == pytest.approx(100 * (parts - 202.95) / 202.95, abs=1e-6)


def test_diode_loss_on_each_edge():
    time = grid(0.35e-6)
    waves = loss_waves(time)
    phase = (time / figures.PERIOD) % 1
    low = phase < 0.10
    high = (phase > 0.50) & (phase < 0.55)
    # 0.5 A at 0.8 V below PGND for a tenth of the cycle, 0.1 A of it in the low side's channel
    waves["v_sw"] = np.where(low, -0.8, np.where(high, 3.3 + 0.8, 1.3))
    waves["i_l"] = np.where(low, 0.5, np.where(high, -0.23, 0.15))
    waves["i_ls_sw"] = np.where(low, 0.1, 0.0)
    # -0.23 A at 0.8 V above PVIN for a twentieth, -0.03 A of it in the high side's channel
    waves["i_hs_sw"] = np.where(high, -0.03, 0.0)
    diode_mw = 1e3 * figures.mean(time, figures.diode_power(waves), 0.25e-6, 0.35e-6)
    assert diode_mw == pytest.approx(0.4 * 0.8 * 0.10 * 1e3 + 0.2 * 0.8 * 0.05 * 1e3, rel=0.02)


def test_a_loss_that_delivers_power_fails():
    time = grid(0.35e-6)
    waves = loss_waves(time)
    waves["p_driver"] = np.full_like(time, -0.05)
    with pytest.raises(figures.BadInput):
        figures.losses(waves, 0.25e-6, 0.35e-6)


def test_losses_without_a_group_fail():
    time = grid(0.35e-6)
    waves = loss_waves(time)
    del waves["p_boot_supply"]
    with pytest.raises(figures.BadInput):
        figures.losses(waves, 0.25e-6, 0.35e-6)


@pytest.mark.parametrize("slope", [20e3, -20e3])
def test_drift_over_the_window(slope):
    time = grid(0.35e-6)
    waves = {"time": time, "vout": 1.2 + ripple(time, 0.006) + slope * time}
    # one-cycle averages centred 90 ns apart, at 20 mV/us
    assert figures.drift(waves, 0.25e-6, 0.35e-6)["drift_mv"] == pytest.approx(1.8, abs=0.01)


def test_drift_of_a_steady_output_with_ripple_is_zero():
    time = grid(0.35e-6)
    waves = {"time": time, "vout": 1.2 + ripple(time, 0.006)}
    assert figures.drift(waves, 0.25e-6, 0.35e-6)["drift_mv"] == pytest.approx(0, abs=1e-3)


def test_pump_fires_counts_both_enables():
    time = grid(0.35e-6)
    waves = quiet_logic(time) | {"time": time}
    waves["src_en_h"] = pulse(time, 0.26e-6, 0.28e-6, 3.3)
    waves["snk_en_h"] = pulse(time, 0.30e-6, 0.31e-6, 3.3) + pulse(time, 0.32e-6, 0.33e-6, 3.3)
    assert figures.pump_fires(waves, 0.25e-6, 0.35e-6)["pump_fires"] == 3
    waves["src_en_h"], waves["snk_en_h"] = waves["snk_en_h"], waves["src_en_h"]
    assert figures.pump_fires(waves, 0.25e-6, 0.35e-6)["pump_fires"] == 3
    assert figures.pump_fires(waves, 0.29e-6, 0.35e-6)["pump_fires"] == 2


def test_pump_fires_fails_on_an_unknown_enable():
    time = grid(0.35e-6)
    waves = quiet_logic(time) | {"time": time}
    waves["vddl_snk_en"] = np.full_like(time, 0.6)
    with pytest.raises(figures.BadInput):
        figures.pump_fires(waves, 0.25e-6, 0.35e-6)


def test_stress_picks_the_largest_of_unequal_values():
    time = grid(100e-9)
    high = time < 50e-9
    # an NMOS high side: gate and source move with SW
    base = {"time": time, "v_pvin": np.full_like(time, 3.3), "v_pgnd": np.zeros_like(time),
            "v_sw": np.where(high, 3.6, -0.4), "v_hs_gate": np.where(high, 6.5, -0.3), "v_hs_source": np.where(high, 3.6, -0.4),
            "v_ng": np.full_like(time, 3.2)}
    result = figures.stress(base, 0, 100e-9)
    assert result["hs_vds_max_v"] == pytest.approx(3.7)
    assert result["ls_vds_max_v"] == pytest.approx(3.6)
    assert result["switch_vds_max_v"] == pytest.approx(3.7)
    # the gate against the source, not against ground
    assert result["hs_vgs_max_v"] == pytest.approx(2.9)
    assert result["ls_vgs_max_v"] == pytest.approx(3.2)
    reverse = dict(base, v_sw=np.where(high, -0.4, 3.6), v_hs_gate=np.where(high, -0.3, 6.5), v_hs_source=np.where(high, -0.4, 3.6))
    assert figures.stress(reverse, 0, 100e-9)["hs_vds_max_v"] == pytest.approx(3.7)
    assert figures.stress(reverse, 0, 100e-9)["switch_vds_max_v"] == pytest.approx(3.7)


def test_stress_without_the_high_side_gate_fails():
    time = grid(100e-9)
    waves = {"time": time} | power_stage(time)
    del waves["v_hs_gate"]
    with pytest.raises(figures.BadInput):
        figures.stress(waves, 0, 100e-9)


# VDDL side

def test_vddl_side_maxima_and_excess():
    time = grid(100e-9)
    waves = quiet_logic(time) | {"time": time}
    waves["vddl_clk"] = pulse(time, 20e-9, 25e-9, 1.35)
    waves["v_vddl"] = np.where((time > 60e-9) & (time < 61e-9), 1.15, 1.2)
    result = figures.vddl_side(waves, 0, 100e-9)
    assert result["vddl_max_clk_v"] == pytest.approx(1.35)
    assert result["vddl_max_en_v"] == pytest.approx(1.2)
    assert result["vddl_max_above_v"] == pytest.approx(0)
    # the clock's 150 mV above VDDL beats EN's 50 mV above the sagging VDDL
    assert result["vddl_excess_mv"] == pytest.approx(150, abs=1e-6)
    waves["v_vddl"] = np.where((time > 60e-9) & (time < 61e-9), 0.95, 1.2)
    assert figures.vddl_side(waves, 0, 100e-9)["vddl_excess_mv"] == pytest.approx(250, abs=1e-6)


def test_vddl_excess_of_each_net():
    time = grid(100e-9)
    for net in figures.VDDL_NETS:
        waves = quiet_logic(time) | {"time": time}
        waves[f"vddl_{net}"] = pulse(time, 40e-9, 45e-9, 1.3)
        result = figures.vddl_side(waves, 0, 100e-9)
        assert result[f"vddl_max_{net}_v"] == pytest.approx(1.3)
        assert result["vddl_excess_mv"] == pytest.approx(100, abs=1e-6)


# start-up

def test_settle_from_enable():
    time = grid(1.8e-6)
    vout = np.where(time < 100e-9, 0.0, 1.2 * (1 - np.exp(-(time - 100e-9) / 200e-9)))
    settled, final = figures.settle({"time": time, "vout": vout}, 100e-9, 1.8e-6)
    assert final == pytest.approx(1.2, abs=1e-3)
    # 1.2 (1 - exp(-t/200 ns)) reaches 98% of the final average
    assert settled == pytest.approx(-200 * math.log(1 - 0.98 * final / 1.2), abs=0.5)


def test_settle_too_slow_for_the_run_fails():
    time = grid(1.8e-6)
    vout = np.where(time < 100e-9, 0.0, 1.2 * (1 - np.exp(-(time - 100e-9) / 500e-9)))
    with pytest.raises(figures.BadInput):
        figures.settle({"time": time, "vout": vout}, 100e-9, 1.8e-6)


def test_settle_inside_the_last_cycles_fails():
    time = grid(1.8e-6)
    vout = np.where((time > 1.7e-6) & (time < 1.702e-6), 1.15, 1.2)
    vout[time < 100e-9] = 0
    with pytest.raises(figures.BadInput):
        figures.settle({"time": time, "vout": vout}, 100e-9, 1.8e-6)


# loop gain

def integrator(crossover, margin):
    """|T| = crossover / f with a constant phase, for which the log-log interpolation is exact."""
    return lambda f: crossover / f * np.exp(1j * math.radians(margin - 180))


def two_pole(crossover_gain, pole):
    """T = K / (s (1 + s / p)), a loop whose phase moves between the tones."""
    return lambda f: crossover_gain / (1j * f * (1 + 1j * f / pole))


def loop_waves(response, tones=figures.LOOP_TONES, amplitude=0.002):
    """x = injected tones at vout_s, y = -T x at vsense, over the loop bench's run."""
    time = grid(figures.LOOP_STOP)
    x = np.zeros_like(time)
    y = np.zeros_like(time)
    for frequency in tones:
        gain = response(frequency)
        x += amplitude * np.sin(2 * math.pi * frequency * time)
        y -= amplitude * abs(gain) * np.sin(2 * math.pi * frequency * time + np.angle(gain))
    return {"time": time, "vout_s": x, "vsense": y} | quiet_logic(time)


def measure(waves, tones=figures.LOOP_TONES):
    return figures.loop_gain(waves, tones, figures.LOOP_START, figures.LOOP_STOP)


def test_loop_gain_known_crossover_and_margin():
    result = measure(loop_waves(integrator(8e6, 55)))
    assert result["crossover_mhz"] == pytest.approx(8, rel=0.005)
    assert result["phase_margin_deg"] == pytest.approx(55, abs=0.2)
    assert result["gain_5mhz_db"] == pytest.approx(20 * math.log10(8 / 5), abs=0.01)
    assert result["phase_5mhz_deg"] == pytest.approx(55 - 180, abs=0.1)


def test_loop_gain_of_a_two_pole_loop():
    # |T| = 1 at 7 MHz with a pole at 10 MHz: K = 7 MHz sqrt(1 + 0.49), margin 90 - atan(0.7)
    result = measure(loop_waves(two_pole(7e6 * math.sqrt(1.49), 10e6)))
    assert result["crossover_mhz"] == pytest.approx(7, rel=0.02)
    assert result["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.atan(0.7)), abs=1.5)


def test_loop_gain_sign_of_the_margin():
    low = measure(loop_waves(integrator(6e6, 20)))
    high = measure(loop_waves(integrator(6e6, 80)))
    unstable = measure(loop_waves(integrator(6e6, -10)))
    assert low["phase_margin_deg"] == pytest.approx(20, abs=0.2)
    assert high["phase_margin_deg"] == pytest.approx(80, abs=0.2)
    assert unstable["phase_margin_deg"] == pytest.approx(-10, abs=0.2)


def test_loop_gain_ignores_ripple_at_the_clock():
    waves = loop_waves(integrator(8e6, 55))
    waves["vout_s"] = waves["vout_s"] + ripple(waves["time"], 0.006)
    waves["vsense"] = waves["vsense"] + ripple(waves["time"], 0.006)
    result = measure(waves)
    assert result["crossover_mhz"] == pytest.approx(8, rel=0.005)
    assert result["phase_margin_deg"] == pytest.approx(55, abs=0.2)


@pytest.mark.parametrize("crossover", [1e6, 30e6])
def test_loop_gain_with_every_tone_on_one_side_fails(crossover):
    with pytest.raises(figures.BadInput, match="cross unity once"):
        measure(loop_waves(integrator(crossover, 60)))


def test_loop_gain_crossing_twice_fails():
    def response(f):
        return 0.5 if f < 4e6 else 8e6 / f
    with pytest.raises(figures.BadInput, match="cross unity once"):
        measure(loop_waves(lambda f: response(f) * np.exp(-1j * math.radians(120))))


def test_loop_gain_with_a_tone_off_the_clock_fails():
    tones = figures.LOOP_TONES[:-1] + (7.5e6,)
    with pytest.raises(figures.BadInput, match="whole number"):
        measure(loop_waves(integrator(8e6, 55), tones), tones)


def test_loop_gain_with_a_window_of_part_periods_fails():
    with pytest.raises(figures.BadInput, match="whole number of periods"):
        figures.loop_gain(loop_waves(integrator(8e6, 55)), figures.LOOP_TONES, figures.LOOP_START, 1.15e-6)


@pytest.mark.parametrize("name", ["src_en_h", "snk_en_h"])
@pytest.mark.parametrize("on", [0.7e-6, 0.25e-6])
def test_loop_gain_with_a_pump_on_fails(name, on):
    waves = loop_waves(integrator(8e6, 55))
    time = waves["time"]
    waves[name] = np.where((time > on) & (time < on + 20e-9), 3.3, 0.0)
    with pytest.raises(figures.BadInput, match="pump is on"):
        measure(waves)


def test_loop_gain_after_an_early_pump_pulse_passes():
    waves = loop_waves(integrator(8e6, 55))
    time = waves["time"]
    waves["src_en_h"] = np.where((time > 0.1e-6) & (time < 0.12e-6), 3.3, 0.0)
    assert measure(waves)["crossover_mhz"] == pytest.approx(8, rel=0.005)


def test_loop_gain_without_the_sense_side_fails():
    waves = loop_waves(integrator(8e6, 55))
    del waves["vsense"]
    with pytest.raises(figures.BadInput, match="vsense"):
        measure(waves)


def test_loop_gain_command_prints_crossover_and_margin(tmp_path, capsys):
    waves = loop_waves(integrator(9e6, 50))
    write(tmp_path, waves | power_stage(waves["time"]))
    assert figures.main(["loop_gain", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["crossover_mhz"]) == pytest.approx(9, rel=0.005)
    assert float(result["phase_margin_deg"]) == pytest.approx(50, abs=0.2)


def test_loop_gain_without_a_crossing_still_prints_the_tones(tmp_path, capsys):
    waves = loop_waves(integrator(1e6, 60))
    write(tmp_path, waves | power_stage(waves["time"]))
    assert figures.main(["loop_gain", "--folder", str(tmp_path)]) == 1
    result = printed(capsys)
    assert "crossover_mhz" not in result and "phase_margin_deg" not in result
    assert float(result["gain_1p25mhz_db"]) == pytest.approx(20 * math.log10(1 / 1.25), abs=0.01)


def test_loop_gain_of_a_short_run_fails(tmp_path, capsys):
    waves = loop_waves(integrator(8e6, 55))
    short = waves["time"] <= 1.0e-6
    write(tmp_path, {name: value[short] for name, value in (waves | power_stage(waves["time"])).items()})
    assert figures.main(["loop_gain", "--folder", str(tmp_path)]) == 1
    assert "crossover_mhz" not in printed(capsys)


# the command

def full_step(direction="rise"):
    waves = pumped(direction)
    return waves | power_stage(waves["time"])


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n") if line)


def test_missing_file_fails(tmp_path):
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time vout\n0 1.2\n1e-9 abc\n2e-9 1.2\n")
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1


def test_missing_vector_fails(tmp_path, capsys):
    waves = full_step()
    del waves["i_pump"]
    write(tmp_path, waves)
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1
    assert "pump_nc" not in printed(capsys)


def test_short_run_fails(tmp_path):
    waves = full_step()
    short = waves["time"] <= 1.0e-6
    write(tmp_path, {name: value[short] for name, value in waves.items()})
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1


def test_command_prints_the_step_figures(tmp_path, capsys):
    write(tmp_path, full_step())
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["deviation_mv"]) == pytest.approx(40, abs=0.2)
    assert float(result["trip_ns"]) == pytest.approx(8, abs=0.05)
    assert float(result["pump_on_ns"]) == pytest.approx(40, abs=0.05)
    assert float(result["first_droop_mv"]) == pytest.approx(400 * (1 - math.exp(-0.1)), abs=0.05)
    assert float(result["second_ratio"]) < 1e-3
    assert float(result["vddl_excess_mv"]) == pytest.approx(0, abs=1e-3)
    assert "hs_vds_max_v" in result


def test_command_takes_the_phase(tmp_path, capsys):
    waves = pumped("rise", step=RISE_AT + 5e-9)
    write(tmp_path, waves | power_stage(waves["time"]))
    assert figures.main(["load_rise", "--folder", str(tmp_path), "--phase-ns", "5"]) == 0
    assert float(printed(capsys)["trip_ns"]) == pytest.approx(8, abs=0.05)


def test_command_with_an_enable_at_mid_rail_fails(tmp_path, capsys):
    waves = full_step()
    time = waves["time"]
    waves["vddl_src_en"] = np.where((time > 0.6e-6) & (time < 0.61e-6), 0.6, waves["vddl_src_en"])
    write(tmp_path, waves)
    assert figures.main(["load_rise", "--folder", str(tmp_path)]) == 1
    result = printed(capsys)
    assert "pump_on_ns" not in result and "pump_nc" not in result and "trip_ns" not in result
    assert float(result["deviation_mv"]) == pytest.approx(40, abs=0.2)


# wake

WAKE_RISE = 1.0e-6
WAKE_FALL = WAKE_RISE + 700e-9
WAKE_STOP = WAKE_FALL + 720e-9
# the output answers each step this much later
WAKE_DELAY = 5e-9


def wake_load(time, rise=WAKE_RISE, fall=WAKE_FALL):
    """20 mA, with 180 mA added over a 10 ns edge at rise and taken off over one at fall."""
    up = np.clip((time - rise) / 10e-9, 0, 1)
    down = np.clip((time - fall) / 10e-9, 0, 1)
    return 0.02 + 0.18 * (up - down)


def wake_waves(dip=0.040, bump=0.025, rise=WAKE_RISE, fall=WAKE_FALL, stop=WAKE_STOP, end=2.6e-6):
    """The wake bench's run: the output ramps from EN to 1.2 V, a decaying dip after the rise and a
    bump after the fall, and after stop every vector at zero, as the deck leaves its time grid."""
    time = grid(end)
    vout = np.clip((time - figures.WAKE_ENABLE) / 800e-9, 0, 1) * 1.2
    for step, height in ((rise, -dip), (fall, bump)):
        after = time >= step + WAKE_DELAY
        vout[after] += height * np.exp(-(time[after] - step - WAKE_DELAY) / 100e-9)
    waves = {"time": time, "vout": vout, "iload": wake_load(time, rise, fall)}
    waves |= quiet_logic(time) | power_stage(time)
    stopped = time > stop
    for name in waves:
        if name != "time":
            waves[name] = np.where(stopped, 0.0, waves[name])
    return waves


def test_wake_steps_from_the_load():
    waves = wake_waves()
    rise, fall = figures.wake_steps(waves)
    assert rise == pytest.approx(WAKE_RISE, abs=0.05e-9)
    assert fall == pytest.approx(WAKE_FALL, abs=0.05e-9)


@pytest.mark.parametrize("load", [lambda time: np.full_like(time, 0.02),
                                  lambda time: 0.02 + 0.18 * np.clip((time - WAKE_RISE) / 10e-9, 0, 1),
                                  lambda time: 0.2 - 0.18 * np.clip((time - WAKE_RISE) / 10e-9, 0, 1)])
def test_wake_load_without_both_steps_fails(load):
    time = grid(2e-6)
    with pytest.raises(figures.BadInput):
        figures.wake_steps({"time": time, "iload": load(time)})


@pytest.mark.parametrize("dip, bump", [(0.040, 0.025), (0.025, 0.040)])
def test_wake_response_of_each_step(dip, bump):
    waves = figures.until(wake_waves(dip, bump), WAKE_FALL + 700e-9)
    result = figures.wake_response(waves, WAKE_RISE, WAKE_FALL, WAKE_FALL + 700e-9)
    # the output is flat at 1.2 V from 900 ns, so each step is judged from there
    assert result["deviation_rise_mv"] == pytest.approx(1e3 * dip, abs=0.1)
    assert result["deviation_fall_mv"] == pytest.approx(1e3 * bump, abs=0.1)
    # the final level still holds about 0.1 mV of the step, which moves the recovery by 0.6 ns
    assert result["recovery_rise_ns"] == pytest.approx(5 + 100 * math.log(dip / 0.012), abs=1)
    assert result["recovery_fall_ns"] == pytest.approx(5 + 100 * math.log(bump / 0.012), abs=1)


def test_wake_keeps_the_run_up_to_its_last_step():
    kept = figures.until(wake_waves(), WAKE_FALL + 700e-9)
    assert kept["time"][-1] == pytest.approx(WAKE_FALL + 700e-9, abs=STEP)
    assert kept["v_avin"].min() == pytest.approx(3.3)
    with pytest.raises(figures.BadInput):
        figures.until(wake_waves(end=WAKE_FALL + 500e-9), WAKE_FALL + 700e-9)
    with pytest.raises(figures.BadInput):
        figures.until(wake_waves(stop=WAKE_FALL + 500e-9), WAKE_FALL + 700e-9)


def test_wake_plateau_ripple_and_pulses_in_the_last_400_ns():
    waves = figures.until(wake_waves(dip=0.0, bump=0.0), WAKE_FALL + 700e-9)
    time = waves["time"]
    plateau = (time > WAKE_RISE) & (time < WAKE_FALL)
    waves["vout"] = waves["vout"] + np.where(plateau, ripple(time, 0.006), 0.0)
    # a spike and a pulse before the last 400 ns, and one pulse inside them
    waves["vout"] = waves["vout"] + lobe(time, WAKE_FALL - 500e-9, 5e-9, -0.030)
    waves["src_en_h"] = pulse(time, WAKE_FALL - 450e-9, WAKE_FALL - 440e-9, 3.3)
    waves["snk_en_h"] = pulse(time, WAKE_FALL - 200e-9, WAKE_FALL - 190e-9, 3.3)
    result = figures.wake_plateau(waves, WAKE_FALL)
    assert result["ripple_mv"] == pytest.approx(12, abs=0.01)
    assert result["pump_fires"] == 1
    waves["vout"] = waves["vout"] + lobe(time, WAKE_FALL - 100e-9, 5e-9, 0.030)
    assert figures.wake_plateau(waves, WAKE_FALL)["ripple_mv"] == pytest.approx(36, abs=0.5)


# the ramp from EN at 100 ns to 1.2 V over 800 ns reaches 98% at 884 ns
WAKE_ENTRY = figures.WAKE_ENABLE + 0.98 * 800e-9


def test_wake_step_after_enable_and_after_the_band():
    result = figures.wake_start(wake_waves(), 1.2, WAKE_ENTRY + 55e-9)
    assert result["in_band_ns"] == pytest.approx(55, abs=0.1)
    assert result["step_after_en_ns"] == pytest.approx(1e9 * (WAKE_ENTRY + 55e-9 - figures.WAKE_ENABLE), abs=0.05)


def test_wake_stay_counts_from_the_last_entry():
    waves = wake_waves(dip=0.0, bump=0.0)
    # an overshoot of 80 mV from 950 to 1000 ns, out of the band from about 955 to 995 ns
    waves["vout"] = waves["vout"] + lobe(waves["time"], 950e-9, 50e-9, 0.080)
    result = figures.wake_start(waves, 1.2, 1.06e-6)
    # 80 mV sin(pi t / 50 ns) falls below 24 mV 4.85 ns before its end
    assert result["in_band_ns"] == pytest.approx(60 + 50 / math.pi * math.asin(0.3), abs=0.1)


@pytest.mark.parametrize("stay", [20e-9, 100e-9, -5e-9])
def test_wake_step_out_of_place_fails(stay):
    with pytest.raises(figures.BadInput):
        figures.wake_start(wake_waves(), 1.2, WAKE_ENTRY + stay)


def test_wake_command_prints_its_figures(tmp_path, capsys):
    rise = WAKE_ENTRY + 55e-9
    fall = rise + 700e-9
    write(tmp_path, wake_waves(rise=rise, fall=fall, stop=fall + 720e-9))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 0
    result = printed(capsys)
    assert float(result["deviation_fall_mv"]) == pytest.approx(25, abs=0.1)
    assert float(result["in_band_ns"]) == pytest.approx(55, abs=0.1)
    assert int(float(result["pump_fires"])) == 0
    assert "hs_vds_max_v" in result


def test_wake_run_that_stopped_before_its_last_step_fails(tmp_path, capsys):
    write(tmp_path, wake_waves(stop=WAKE_FALL + 300e-9))
    assert figures.main(["wake", "--folder", str(tmp_path)]) == 1
    assert printed(capsys) == {}
