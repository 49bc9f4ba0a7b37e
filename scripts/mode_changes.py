#!/usr/bin/env python3
"""Figures of the mode-change runs (VSEL, EN and the clock), from the waves.txt that each deck writes.

Each change is measured from its instant to the next change or the run's end. A figure that
cannot be measured is left out, and the script then exits non-zero.
"""

import argparse
import sys

import numpy as np

from figures import BadInput, PERIOD, check_enables, cycles_before, mean, need
from figures import pump_fires, recovery, report, window

# instants of the decks
VSEL_DOWN = 0.3e-6
VSEL_UP = 1.3e-6
VSEL_END = 2.3e-6
EN_OFF = 0.3e-6
EN_ON = 1.3e-6
EN_CYCLE_END = 2.3e-6
LATE_ENABLE = 100e-9
LATE_CLOCK = 2.1e-6
LATE_END = 4.1e-6
PAUSE_AT = 0.3e-6
PAUSE_END = 1.3e-6

FINAL_CYCLES = 10
SETTLE_SHARE = 0.02
HOLD_BAND = 12e-3


def settle_band(final, relative):
    return SETTLE_SHARE * final if relative else HOLD_BAND


def signed_worst(values):
    """The value of largest magnitude, with its sign; the first of two equal magnitudes."""
    return float(values[np.argmax(np.abs(values))])


def deviation(time, vout, change, stop, setting, from_arrival):
    """Signed worst deviation from the setting over [change, stop].

    A change that moves the setting starts with the output far from the new one, so with
    from_arrival the figure counts from the output's first crossing of the setting (or, if it
    never crosses, from its closest approach) and shows the overshoot or droop that follows.
    """
    inside = window(time, change, stop)
    offset = vout[inside] - setting
    start = 0
    if from_arrival:
        crossed = np.nonzero(np.sign(offset[1:]) != np.sign(offset[0]))[0]
        start = crossed[0] + 1 if len(crossed) else int(np.argmin(np.abs(offset)))
    return signed_worst(offset[start:])


def settling(time, vout, change, stop, relative):
    """Change to the output within its band of the final cycle average for good, and that average.

    The final average is that of the last FINAL_CYCLES cycles before stop, which must be steady
    (first and last one-cycle averages within a quarter of the band), and the output must have
    entered the band before they begin.
    """
    last = stop - FINAL_CYCLES * PERIOD
    final = cycles_before(time, vout, stop, FINAL_CYCLES)
    band = settle_band(final, relative)
    moved = abs(mean(time, vout, stop - PERIOD, stop) - mean(time, vout, last, last + PERIOD))
    if moved > band / 4:
        raise BadInput(f"the output still moves by {1e3 * moved:.1f} mV over the {FINAL_CYCLES} cycles "
                       f"before {1e9 * stop:.0f} ns")
    settled = recovery(time, vout, change, final, band, stop)
    if change + settled > last:
        raise BadInput(f"the output has not settled {1e9 * (last - change):.0f} ns after the change "
                       f"at {1e9 * change:.0f} ns")
    return settled, final


def change_figures(waves, name, change, stop, setting, relative):
    """Deviation, pump pulses, final output and settling of one change, as a list of calls.

    A settling time to a value away from the setting would read as a recovery, so it fails instead.
    """
    def moved():
        time, vout = need(waves, "time", "vout")
        return {f"{name}_deviation_mv": 1e3 * deviation(time, vout, change, stop, setting, relative)}

    def pulses():
        return {f"{name}_pump_pulses": pump_fires(waves, change, stop)["pump_fires"]}

    def ending():
        time, vout = need(waves, "time", "vout")
        return {f"{name}_final_v": cycles_before(time, vout, stop, FINAL_CYCLES)}

    def settled():
        time, vout = need(waves, "time", "vout")
        span, final = settling(time, vout, change, stop, relative)
        if abs(final - setting) > settle_band(setting, relative):
            raise BadInput(f"the output ends {1e3 * (final - setting):.1f} mV from its {setting:g} V setting, "
                           f"so its settling time is not given")
        return {f"{name}_settle_ns": 1e9 * span}

    return [moved, pulses, ending, settled]


def output_range(waves, name, start, stop):
    """Lowest and highest output over [start, stop], and its value at stop, in V."""
    time, vout = need(waves, "time", "vout")
    inside = window(time, start, stop)
    return {f"{name}_min_v": float(vout[inside].min()), f"{name}_max_v": float(vout[inside].max()),
            f"{name}_end_v": float(np.interp(stop, time, vout))}


def run_sound(waves):
    check_enables(waves)
    return {}


def run_parts(run, waves):
    """The run's figures as a list of calls, so that one that fails does not hide the others."""
    if run == "vsel_change":
        parts = (change_figures(waves, "vsel_change_down", VSEL_DOWN, VSEL_UP, 1.0, True)
                 + change_figures(waves, "vsel_change_up", VSEL_UP, VSEL_END, 1.2, True))
    elif run == "enable_cycle":
        parts = [lambda: output_range(waves, "enable_cycle_off", EN_OFF, EN_ON),
                 lambda: {"enable_cycle_off_pump_pulses": pump_fires(waves, EN_OFF, EN_ON)["pump_fires"]}]
        parts += change_figures(waves, "enable_cycle", EN_ON, EN_CYCLE_END, 1.2, True)
    elif run == "clock_late":
        parts = [lambda: output_range(waves, "clock_late_wait", LATE_ENABLE, LATE_CLOCK),
                 lambda: {"clock_late_wait_pump_pulses": pump_fires(waves, LATE_ENABLE, LATE_CLOCK)["pump_fires"]}]
        parts += change_figures(waves, "clock_late", LATE_CLOCK, LATE_END, 1.2, True)
    else:
        parts = change_figures(waves, "clock_pause", PAUSE_AT, PAUSE_END, 1.2, False)
    return [lambda: run_sound(waves)] + parts


RUNS = ("vsel_change", "enable_cycle", "clock_late", "clock_pause")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", choices=RUNS)
    parser.add_argument("--folder", default=".", help="where the deck wrote waves.txt")
    args = parser.parse_args(argv)
    return report(args.folder, lambda waves: run_parts(args.run, waves), f"mode_changes: {args.run}")


if __name__ == "__main__":
    sys.exit(main())
