#!/usr/bin/env python3
"""Figures of the converter benches, from the waveforms that a deck writes with wrdata.

Each deck linearizes its saved vectors onto one time grid and writes them with wr_singlescale and
wr_vecnames, so a file has a header line of names and one row per time point. This script reads
that file and prints 'name = value' lines for the sign-off tool.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

PERIOD = 10e-9


class BadInput(Exception):
    pass


# reading

def read_waves(path):
    """{name: array} from a wrdata file with a header of vector names; time is 'time'."""
    path = Path(path)
    if not path.is_file():
        raise BadInput(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BadInput(f"{path}: too few lines")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BadInput(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BadInput(f"{path}: {len(names)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise BadInput(f"{path}: a value is not finite")
    waves = dict(zip(names, data.T))
    if "time" not in waves:
        raise BadInput(f"{path}: no time column")
    if np.any(np.diff(waves["time"]) <= 0):
        raise BadInput(f"{path}: time does not increase")
    return waves


def need(waves, *names):
    missing = [name for name in names if name not in waves]
    if missing:
        raise BadInput(f"missing vectors: {', '.join(missing)}")
    return [waves[name] for name in names]


# primitives

def window(time, start, stop):
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise BadInput(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return (time >= start) & (time <= stop)


def mean(time, value, start, stop):
    """Time average over [start, stop], trapezoidal, on any grid."""
    inside = window(time, start, stop)
    t, v = time[inside], value[inside]
    if len(t) < 2:
        raise BadInput(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def cycles_before(time, value, stop, cycles, period=PERIOD):
    """Average of the whole cycles that end at stop."""
    return mean(time, value, stop - cycles * period, stop)


def recovery(time, value, step, final, band, stop):
    """Time from step until value stays within final +- band, up to stop. Never inside gives stop - step."""
    inside = window(time, step, stop)
    t, v = time[inside], value[inside]
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return float(stop - step)
    # where it comes back into the band, between the last point outside and the next one
    edge = final + band if v[last] > final else final - band
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - step)


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index + 1]


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one sine in value, over a whole number of its periods from start."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise BadInput(f"the window holds no whole period of {frequency:g} Hz")
    end = start + periods / frequency
    inside = window(time, start, end)
    t, v = time[inside], value[inside]
    phasor = np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(v * phasor, t) / (t[-1] - t[0])


# figures

def load_step(waves, rise_at, fall_at, end, settle_cycles=20):
    time, vout = need(waves, "time", "vout")
    before_rise = cycles_before(time, vout, rise_at, settle_cycles)
    final_rise = cycles_before(time, vout, fall_at, settle_cycles)
    final_fall = cycles_before(time, vout, end, settle_cycles)
    rise_window = window(time, rise_at, fall_at)
    fall_window = window(time, fall_at, end)
    return {
        "dev_rise_mv": 1e3 * (before_rise - vout[rise_window].min()),
        "dev_fall_mv": 1e3 * (vout[fall_window].max() - final_rise),
        "recovery_rise_ns": 1e9 * recovery(time, vout, rise_at, final_rise, 12e-3, fall_at),
        "recovery_fall_ns": 1e9 * recovery(time, vout, fall_at, final_fall, 12e-3, end),
    }


def steady(waves, start, stop, target):
    """Efficiency, output error and ripple over [start, stop]."""
    time, vout, iload = need(waves, "time", "vout", "iload")
    power_in = 0.0
    for pin in ("pvin", "avin", "vddl"):
        volts, amps = need(waves, f"v_{pin}", f"i_{pin}")
        power_in += mean(time, volts * amps, start, stop)
    power_out = mean(time, vout * iload, start, stop)
    if power_in <= 0:
        raise BadInput("the supplies deliver no power")
    inside = window(time, start, stop)
    average = mean(time, vout, start, stop)
    return {
        "efficiency_pct": 100 * power_out / power_in,
        "vout_error_pct": 100 * (average - target) / target,
        "vout_avg_v": average,
        "ripple_mv": 1e3 * float(vout[inside].max() - vout[inside].min()),
        "pin_mw": 1e3 * power_in,
        "pout_mw": 1e3 * power_out,
    }


def pump_fires(waves, start, stop, threshold):
    time, source, sink = need(waves, "time", "src_en", "snk_en")
    count = 0
    for enable in (source, sink):
        edges = rising_edges(time, enable, threshold)
        count += int(np.count_nonzero((edges >= start) & (edges <= stop)))
    return {"pump_fires": count}


def supply_current(waves, start, stop, name):
    """Average current into one supply pin, in A."""
    time, amps = need(waves, "time", f"i_{name}")
    return mean(time, amps, start, stop)


def settle(waves, enable_at, stop, tolerance=0.02, final_cycles=20):
    """Enable to the output within tolerance of its final cycle average, for good."""
    time, vout = need(waves, "time", "vout")
    final = cycles_before(time, vout, stop, final_cycles)
    return 1e9 * recovery(time, vout, enable_at, final, tolerance * final, stop), final


def stress(waves, start, stop):
    """Largest |VGS| and |VDS| of each power device, and the PVIN ripple at the die."""
    time, = need(waves, "time")
    inside = window(time, start, stop)
    pvin, pgnd, sw, pg, ng = (values[inside] for values in need(waves, "v_pvin", "v_pgnd", "v_sw", "v_pg", "v_ng"))
    return {
        "hs_vgs_max_v": float(np.max(np.abs(pg - pvin))),
        "hs_vds_max_v": float(np.max(np.abs(sw - pvin))),
        "ls_vgs_max_v": float(np.max(np.abs(ng - pgnd))),
        "ls_vds_max_v": float(np.max(np.abs(sw - pgnd))),
        "pvin_ripple_v": float(np.max(pvin - pgnd) - np.min(pvin - pgnd)),
    }


def loop_gain(waves, frequencies, start, stop):
    """Crossover and phase margin from series injection: T = -y/x at each tone.

    x is the controller's side of the injection source (vout_s), y the plant's side (vsense).
    Crossover is interpolated in log |T| against log f between the two tones that bracket |T| = 1.
    """
    time, x, y = need(waves, "time", "vout_s", "vsense")
    gains = []
    for frequency in sorted(frequencies):
        into, back = tone(time, x, frequency, start, stop), tone(time, y, frequency, start, stop)
        if abs(into) == 0:
            raise BadInput(f"no injected signal at {frequency:g} Hz")
        gains.append((frequency, -back / into))
    figures = {}
    for frequency, gain in gains:
        label = f"{frequency / 1e6:.3g}".replace(".", "p")
        figures[f"gain_{label}mhz_db"] = 20 * math.log10(abs(gain))
        figures[f"phase_{label}mhz_deg"] = math.degrees(np.angle(gain))
    for (f0, g0), (f1, g1) in zip(gains, gains[1:]):
        if abs(g0) >= 1 > abs(g1):
            share = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
            crossover = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            phase0 = math.degrees(np.angle(g0))
            step = (math.degrees(np.angle(g1)) - phase0 + 180) % 360 - 180
            phase = phase0 + share * step
            figures["crossover_mhz"] = crossover / 1e6
            # a loop's phase at crossover lies between -270 and +90 degrees
            figures["phase_margin_deg"] = 180 + ((phase + 270) % 360 - 270)
            return figures
    raise BadInput("the loop gain does not cross unity between the injected tones: " +
                   ", ".join(f"{f / 1e6:g} MHz {20 * math.log10(abs(g)):.1f} dB" for f, g in gains))


# command line

def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BadInput(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=["load_step", "steady_150", "steady_200", "startup", "startup_prebias", "quiescent", "loop_gain"])
    parser.add_argument("--folder", default=".", help="where the deck wrote its files")
    parser.add_argument("--vsel", type=float, default=1, help="1 for the 1.2 V setting, 0 for 1.0 V")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    target = 1.2 if args.vsel > 0.5 else 1.0
    try:
        if args.bench == "load_step":
            waves = read_waves(folder / "load_step.txt")
            figures = load_step(waves, 1.0e-6, 2.2e-6, 3.4e-6) | stress(waves, 0.8e-6, 3.4e-6)
        elif args.bench == "steady_150":
            waves = read_waves(folder / "steady.txt")
            figures = steady(waves, 0.5e-6, 1.0e-6, target) | stress(waves, 0.5e-6, 1.0e-6)
        elif args.bench == "steady_200":
            waves = read_waves(folder / "steady.txt")
            figures = steady(waves, 0.5e-6, 1.0e-6, target) | pump_fires(waves, 0.5e-6, 1.0e-6, 1.5) | stress(waves, 0.5e-6, 1.0e-6)
        elif args.bench == "quiescent":
            waves = read_waves(folder / "steady.txt")
            figures = {"controller_ma": 1e3 * supply_current(waves, 0.5e-6, 1.0e-6, "avin")}
            figures |= stress(waves, 0.5e-6, 1.0e-6)
        elif args.bench == "startup":
            waves = read_waves(folder / "startup.txt")
            stop = float(waves["time"][-1])
            figures = dict(zip(("settle_ns", "startup_final_v"), settle(waves, 100e-9, stop)))
            figures |= stress(waves, 100e-9, stop)
        elif args.bench == "startup_prebias":
            waves = read_waves(folder / "startup.txt")
            stop = float(waves["time"][-1])
            figures = dict(zip(("prebias_settle_ns", "prebias_final_v"), settle(waves, 100e-9, stop)))
            enabled = window(waves["time"], 100e-9, stop)
            figures["prebias_dip_mv"] = 1e3 * (0.6 - float(waves["vout"][enabled].min()))
            figures |= stress(waves, 100e-9, stop)
        else:
            waves = read_waves(folder / "loop_gain.txt")
            figures = loop_gain(waves, (3.125e6, 6.25e6, 12.5e6), 0.3e-6, 0.94e-6) | stress(waves, 0.3e-6, 0.94e-6)
        print_figures(figures)
    except BadInput as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
