#!/usr/bin/env python3
"""Figures of the converter benches, from the waveforms that a deck writes with wrdata.

Every converter deck writes waves.txt, a header line of vector names and then one row for each
point of a uniform time grid. A figure that cannot be measured is left out, and the script then
exits non-zero.
"""

import argparse
import functools
import math
import sys
from pathlib import Path

import numpy as np

PERIOD = 10e-9

STEADY_END = 0.35e-6
STEADY_CYCLES = 10
STEP_AT = 0.25e-6
STEP_END = 1.25e-6
STEP_BEFORE_CYCLES = 5
STEP_FINAL_CYCLES = 10
RECOVERY_BAND = 12e-3
# how far the cycle-averaged output must turn back to count as a turning point
TURN = 1e-3
START_ENABLE = 100e-9
START_FINAL_CYCLES = 20
# wake: EN at 100 ns, the load steps from 20 to 200 mA in 10 ns once the output stays within 2% of
# its setting, and back 700 ns later; each step is followed for 700 ns
WAKE_ENABLE = 100e-9
WAKE_BAND = 0.02
WAKE_LOAD = (0.02, 0.2)
WAKE_EDGE = 10e-9
WAKE_HOLD = 700e-9
WAKE_PLATEAU = 400e-9
# the deck steps at the first tick, 3 ns after a rising clock edge, once the output has stayed
# WAKE_STAY in the band
WAKE_STAY = 50e-9
WAKE_LAG = 2 * PERIOD
# injected tones, each the clock divided by a whole number, and a window of whole periods of all of them
LOOP_TONES = (1.25e6, 2.5e6, 5e6, 6.25e6, 10e6, 12.5e6, 20e6)
LOOP_START = 0.4e-6
LOOP_STOP = 1.2e-6
# A pump pulse upsets the loop for about 100 ns, so none may come this long before the window.
LOOP_QUIET = 200e-9

# the VDDL side of the IP: its input pins and the pump logic's nets in the controller
VDDL_NETS = ("clk", "en", "vsel", "por_n", "clk_gated", "above", "below", "src_en", "snk_en")

# pump enables with the rail each one switches between
ENABLES = (("vddl_src_en", "v_vddl"), ("vddl_snk_en", "v_vddl"), ("src_en_h", "v_avin"), ("snk_en_h", "v_avin"))
STUCK_LIMIT = 1e-9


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


def clip(time, value, start, stop):
    """The samples in [start, stop], with both ends added by interpolation."""
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], v[keep]


def mean(time, value, start, stop):
    """Time average over [start, stop], trapezoidal, on any grid."""
    t, v = clip(time, value, start, stop)
    if np.count_nonzero(window(time, start, stop)) < 2:
        raise BadInput(f"fewer than two points between {start:g} and {stop:g} s")
    return float(np.trapezoid(v, t) / (stop - start))


def integral(time, value, start, stop):
    t, v = clip(time, value, start, stop)
    return float(np.trapezoid(v, t))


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
    """Times at which value rises through threshold, interpolated between samples."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def first_rise(time, value, threshold, start, name):
    """First rising edge at or after start; an output already high at start has no such edge."""
    if np.interp(start, time, value) > threshold:
        raise BadInput(f"{name} is already high when the step starts")
    edges = rising_edges(time, value, threshold)
    edges = edges[edges >= start]
    if not len(edges):
        raise BadInput(f"{name} never rises after the step")
    return float(edges[0])


def high_time(time, value, threshold, start, stop):
    """Total time in [start, stop] that value spends above threshold, linear between samples."""
    t, v = clip(time, value - threshold, start, stop)
    v0, v1, span = v[:-1], v[1:], np.diff(t)
    both = (v0 > 0) & (v1 > 0)
    crossing = (v0 > 0) != (v1 > 0)
    share = np.zeros_like(span)
    share[both] = 1
    up = np.where(v0 > 0, v0, v1)[crossing]
    share[crossing] = up / np.abs(v1 - v0)[crossing]
    return float(np.sum(share * span))


def longest_stretch(time, share):
    """Longest run of consecutive samples whose share lies strictly between 0 and 1, in seconds.

    share is a signal scaled to its band (0 and 1 are the band's edges). Between samples it is
    taken as linear, so a run starts and ends where it crosses an edge.
    """
    u0, u1, span = share[:-1], share[1:], np.diff(time)
    flat = u1 == u0
    slope = np.where(flat, 1, u1 - u0)
    a, b = (0 - u0) / slope, (1 - u0) / slope
    low, high = np.maximum(np.minimum(a, b), 0), np.minimum(np.maximum(a, b), 1)
    inside = np.where(flat, ((u0 > 0) & (u0 < 1)).astype(float), np.clip(high - low, 0, 1)) * span
    # a run goes on through every sample that sits inside the band
    joined = (share[1:-1] > 0) & (share[1:-1] < 1)
    longest = current = 0.0
    for k, piece in enumerate(inside):
        current += piece
        longest = max(longest, current)
        if k == len(joined) or not joined[k]:
            current = 0.0
    return longest


def whole(value, tolerance=1e-6):
    return round(value) >= 1 and abs(value - round(value)) < tolerance


def tone(time, value, frequency, start, stop):
    """Complex amplitude of one sine in value over [start, stop], which must hold whole periods of it."""
    if not whole((stop - start) * frequency):
        raise BadInput(f"the window from {start:g} to {stop:g} s holds no whole number of periods of {frequency:g} Hz")
    t, v = clip(time, value, start, stop)
    phasor = np.exp(-2j * math.pi * frequency * t)
    return 2 * np.trapezoid(v * phasor, t) / (stop - start)


# figures

def check_supplies(waves):
    """Fail when AVIN or VDDL at the die falls below half of its starting value anywhere in the run.

    A run that ngspice gave up on still gets written out to its planned end, with the supplies at
    zero after the point where it stopped.
    """
    time, = need(waves, "time")
    for name in ("v_avin", "v_vddl"):
        supply, = need(waves, name)
        low = supply < 0.5 * supply[0]
        if low.any():
            raise BadInput(f"{name} collapses at {1e9 * time[np.argmax(low)]:.1f} ns; the run may have stopped there")


def check_enables(waves):
    """Fail when a pump enable sits between 10% and 90% of its rail for more than 1 ns.

    The pump logic's output bridges put an unknown value out at mid-rail, so such an enable is
    not a logic level and nothing read from it can be trusted.
    """
    check_supplies(waves)
    time, = need(waves, "time")
    for name, rail in ENABLES:
        enable, supply = need(waves, name, rail)
        stretch = longest_stretch(time, (enable / supply - 0.1) / 0.8)
        if stretch > STUCK_LIMIT:
            raise BadInput(f"{name} sits between 10% and 90% of its rail for {1e9 * stretch:.3g} ns")


def drift(waves, start, stop):
    """Change of the one-cycle average output from the start to the end of [start, stop], in mV."""
    time, vout = need(waves, "time", "vout")
    first = mean(time, vout, start, start + PERIOD)
    last = mean(time, vout, stop - PERIOD, stop)
    return {"drift_mv": 1e3 * abs(last - first)}


def pin_power(waves, start, stop):
    """Average power into each supply pin, in W: PVIN against PGND, AVIN and VDDL against ground."""
    time, pvin, pgnd = need(waves, "time", "v_pvin", "v_pgnd")
    powers = {}
    for pin, volts in (("pvin", pvin - pgnd), ("avin", None), ("vddl", None)):
        if volts is None:
            volts, = need(waves, f"v_{pin}")
        amps, = need(waves, f"i_{pin}")
        powers[pin] = mean(time, volts * amps, start, stop)
    return powers


def steady(waves, start, stop, target):
    """Efficiency, output error, ripple and controller current over [start, stop].

    The power in is taken at the IP's pins: PVIN against PGND, AVIN and VDDL against ground.
    """
    time, vout, iload = need(waves, "time", "vout", "iload")
    power_in = sum(pin_power(waves, start, stop).values())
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
        "controller_ma": 1e3 * supply_current(waves, start, stop, "avin"),
    }


# loss groups written by scripts/power_groups.py, in the order of the breakdown
LOSS_GROUPS = ("hs_channel", "ls_channel", "gate_drive", "driver", "boot_supply", "decoupling", "pump")
DIODE_ON = 0.3


def diode_power(waves):
    """Body-diode loss of both switches, in W, at each point.

    While SW is more than a diode's knee past a rail, the inductor current that neither channel
    carries flows in that rail's body diode, across the rail-to-SW voltage. The charge currents
    at SW are left out, so this is an estimate that holds while SW sits flat on the diode.
    """
    sw, pvin, pgnd, il, hs, ls = need(waves, "v_sw", "v_pvin", "v_pgnd", "i_l", "i_hs_sw", "i_ls_sw")
    diode = il - hs - ls
    above = sw > pvin + DIODE_ON
    below = sw < pgnd - DIODE_ON
    return np.where(above, diode * (pvin - sw), 0.0) + np.where(below, diode * (pgnd - sw), 0.0)


def losses(waves, start, stop):
    """Where the input power goes over [start, stop], in mW, and how far the parts miss it.

    The filter's share is the power into it at SW and PUMP less the load's. The controller's is
    what AVIN and VDDL deliver, which includes the driver's AVIN-side logic and the pump's bias.
    """
    time, vout, iload, sw, il, pump, ipump = need(waves, "time", "vout", "iload", "v_sw", "i_l", "v_pump", "i_pump")
    powers = {pin: 1e3 * watts for pin, watts in pin_power(waves, start, stop).items()}
    power_in = sum(powers.values())
    if power_in <= 0:
        raise BadInput("the supplies deliver no power")
    power_out = 1e3 * mean(time, vout * iload, start, stop)
    parts = {"filter_mw": 1e3 * mean(time, sw * il + pump * ipump, start, stop) - power_out}
    for group in LOSS_GROUPS:
        values, = need(waves, f"p_{group}")
        parts[f"{group}_mw"] = 1e3 * mean(time, values, start, stop)
    parts["diode_mw"] = 1e3 * mean(time, diode_power(waves), start, stop)
    parts["controller_mw"] = powers["avin"] + powers["vddl"]
    for name, value in parts.items():
        if value < -0.05 * abs(power_in):
            raise BadInput(f"{name} is {value:.3g} mW, a loss that delivers power")
    total = power_out + sum(parts.values())
    return parts | {"losses_sum_mw": total, "losses_balance_pct": 100 * (total - power_in) / power_in}


def pump_fires(waves, start, stop):
    """Rising edges of both AVIN-side enables in [start, stop], at half of AVIN."""
    check_enables(waves)
    time, source, sink, avin = need(waves, "time", "src_en_h", "snk_en_h", "v_avin")
    count = 0
    for enable in (source, sink):
        edges = rising_edges(time, enable / avin, 0.5)
        count += int(np.count_nonzero((edges >= start) & (edges <= stop)))
    return {"pump_fires": count}


def supply_current(waves, start, stop, name):
    """Average current into one supply pin, in A."""
    time, amps = need(waves, "time", f"i_{name}")
    return mean(time, amps, start, stop)


def load_step(waves, direction, step, end):
    """Peak deviation and recovery of one load step.

    The deviation is the larger excursion of either sign from the level before the step, because
    the pumps and the loop can drive the output past that level the other way too, so direction
    ('rise' or 'fall') does not enter it.
    """
    time, vout = need(waves, "time", "vout")
    before = cycles_before(time, vout, step, STEP_BEFORE_CYCLES)
    final = cycles_before(time, vout, end, STEP_FINAL_CYCLES)
    after = window(time, step, end)
    peak = max(before - vout[after].min(), vout[after].max() - before)
    return {
        "deviation_mv": 1e3 * float(peak),
        "recovery_ns": 1e9 * recovery(time, vout, step, final, RECOVERY_BAND, end),
    }


def cycle_average(time, value, start, stop, period=PERIOD):
    """One-period average centred on each sample in [start, stop], on any grid."""
    inside = window(time, start, stop)
    # every averaging window must lie inside the run
    window(time, start - period / 2, stop + period / 2)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    centre = time[inside]
    later = np.interp(centre + period / 2, time, area)
    earlier = np.interp(centre - period / 2, time, area)
    return centre, (later - earlier) / period


def excursions(waves, direction, step, end):
    """First droop of the cycle-averaged output after a load step, and what follows it.

    The output is taken from the level before the step, with the sign turned so that the step's
    own direction is positive. The first extremum is where that deviation, once past TURN, first
    turns back by TURN. What follows is judged from the next turning point on, so that the
    recovery from the first droop is not counted as a second excursion, and the largest excursion
    of either sign there is held against the first.
    """
    time, vout = need(waves, "time", "vout")
    sign = 1 if direction == "rise" else -1
    before = cycles_before(time, vout, step, STEP_BEFORE_CYCLES)
    centre, average = cycle_average(time, vout, step, end - PERIOD / 2)
    deviation = sign * (before - average)

    # first extremum in the step's own direction
    first = None
    for k in range(len(deviation)):
        if first is None or deviation[k] > deviation[first]:
            first = k
        if deviation[first] > TURN and deviation[first] - deviation[k] > TURN:
            break
    else:
        raise BadInput(f"the cycle-averaged output never turns back after the {direction} step")

    # the next turning point, where the recovery from the first extremum ends
    turn = first
    for k in range(first, len(deviation)):
        if deviation[k] < deviation[turn]:
            turn = k
        if deviation[k] - deviation[turn] > TURN:
            break

    droop = float(deviation[first])
    second = float(np.abs(deviation[turn:]).max())
    return {
        "first_droop_mv": 1e3 * droop,
        "first_droop_ns": 1e9 * (centre[first] - step),
        "second_excursion_mv": 1e3 * second,
        "second_ratio": second / droop,
    }


def pump_action(waves, direction, step, end, setting):
    """Window trip and pump action after a load step, from a run whose enables are known.

    A rise is caught by BELOW_H and answered by the source pump, a fall by ABOVE_H and the sink.
    The trip is the comparator's first rising edge after the step, and the output there is its
    one-cycle average centred on the trip. The pump's charge is positive into the output.
    """
    check_enables(waves)
    rise = direction == "rise"
    time, vout, avin, current = need(waves, "time", "vout", "v_avin", "i_pump")
    comparator, enable = need(waves, "below_h" if rise else "above_h", "src_en_h" if rise else "snk_en_h")
    trip = first_rise(time, comparator / avin, 0.5, step, "BELOW_H" if rise else "ABOVE_H")
    return {
        "trip_ns": 1e9 * (trip - step),
        "trip_mv": 1e3 * (mean(time, vout, trip - PERIOD / 2, trip + PERIOD / 2) - setting),
        "pump_on_ns": 1e9 * high_time(time, enable / avin, 0.5, step, end),
        "pump_nc": 1e9 * integral(time, current, step, end),
    }


def settle(waves, enable_at, stop, tolerance=0.02, final_cycles=START_FINAL_CYCLES):
    """Enable to the output within tolerance of its final cycle average, for good.

    The final average is taken over the run's last cycles, so it must be steady there (its first
    and last one-cycle averages within a quarter of the band) and the output must have entered the
    band before they begin. Otherwise the run is too short to give the figure.
    """
    time, vout = need(waves, "time", "vout")
    last = stop - final_cycles * PERIOD
    final = cycles_before(time, vout, stop, final_cycles)
    band = tolerance * final
    moved = abs(mean(time, vout, stop - PERIOD, stop) - mean(time, vout, last, last + PERIOD))
    if moved > band / 4:
        raise BadInput(f"the output still moves by {1e3 * moved:.1f} mV over the last {final_cycles} cycles")
    settled = recovery(time, vout, enable_at, final, band, stop)
    if enable_at + settled > last:
        raise BadInput(f"the output has not settled {1e9 * last:.0f} ns into the run")
    return 1e9 * settled, final


def stress(waves, start, stop):
    """Largest |VGS| and |VDS| of each switch, and the PVIN ripple at the die.

    The deck names the high side's gate and source, which are PG and PVIN for a PMOS high side and
    HG and SW for an NMOS one.
    """
    time, = need(waves, "time")
    inside = window(time, start, stop)
    pvin, pgnd, sw, gate, source, ng = (values[inside] for values in
                                        need(waves, "v_pvin", "v_pgnd", "v_sw", "v_hs_gate", "v_hs_source", "v_ng"))
    figures = {
        "hs_vgs_max_v": float(np.max(np.abs(gate - source))),
        "hs_vds_max_v": float(np.max(np.abs(pvin - sw))),
        "ls_vgs_max_v": float(np.max(np.abs(ng - pgnd))),
        "ls_vds_max_v": float(np.max(np.abs(sw - pgnd))),
        "pvin_ripple_v": float(np.max(pvin - pgnd) - np.min(pvin - pgnd)),
    }
    figures["switch_vds_max_v"] = max(figures["hs_vds_max_v"], figures["ls_vds_max_v"])
    return figures


def vddl_side(waves, start, stop):
    """Highest voltage on each VDDL-side net, and how far the highest rises above VDDL at the die."""
    time, vddl = need(waves, "time", "v_vddl")
    inside = window(time, start, stop)
    figures = {}
    excess = -math.inf
    for net in VDDL_NETS:
        value, = need(waves, f"vddl_{net}")
        figures[f"vddl_max_{net}_v"] = float(value[inside].max())
        excess = max(excess, float(np.max(value[inside] - vddl[inside])))
    figures["vddl_excess_mv"] = 1e3 * excess
    return figures


def loop_tones(waves, frequencies, start, stop):
    """T = -y/x at each tone, from series injection.

    x is the controller's side of the injection source (vout_s), y the plant's side (vsense).
    Each tone must be the clock divided by a whole number, so that neither the ripple nor the
    other tones leak into its coefficient. A pump that fires in the window, or shortly before it,
    spoils them all.
    """
    time, x, y = need(waves, "time", "vout_s", "vsense")
    for frequency in frequencies:
        if not whole(1 / (PERIOD * frequency)):
            raise BadInput(f"{frequency:g} Hz is not the clock divided by a whole number")
    check_enables(waves)
    source, sink, avin = need(waves, "src_en_h", "snk_en_h", "v_avin")
    quiet = max(start - LOOP_QUIET, float(time[0]))
    for name, enable in (("source", source), ("sink", sink)):
        if high_time(time, enable / avin, 0.5, quiet, stop) > 0:
            raise BadInput(f"the {name} pump is on within {1e9 * LOOP_QUIET:.0f} ns of the measuring window or inside it")
    gains = []
    for frequency in sorted(frequencies):
        into, back = tone(time, x, frequency, start, stop), tone(time, y, frequency, start, stop)
        if abs(into) == 0:
            raise BadInput(f"no injected signal at {frequency:g} Hz")
        gains.append((frequency, -back / into))
    return gains


def tone_figures(gains):
    figures = {}
    for frequency, gain in gains:
        label = f"{frequency / 1e6:.3g}".replace(".", "p")
        figures[f"gain_{label}mhz_db"] = 20 * math.log10(abs(gain))
        figures[f"phase_{label}mhz_deg"] = math.degrees(np.angle(gain))
    return figures


def crossover(gains):
    """Crossover and phase margin, interpolated in log |T| against log f between the two tones
    that bracket |T| = 1.

    Every tone below the crossover must have |T| of at least one and every tone above it less, so
    a run whose tones all lie on one side, or whose gain crosses unity more than once, fails.
    """
    above = [abs(gain) >= 1 for _, gain in gains]
    crossings = sum(low != high for low, high in zip(above, above[1:]))
    if crossings != 1 or not above[0]:
        tones = ", ".join(f"{f / 1e6:g} MHz {20 * math.log10(abs(g)):.1f} dB" for f, g in gains)
        raise BadInput(f"the loop gain does not cross unity once between the injected tones: {tones}")
    k = above.index(False) - 1
    (f0, g0), (f1, g1) = gains[k], gains[k + 1]
    share = math.log(abs(g0)) / (math.log(abs(g0)) - math.log(abs(g1)))
    phase0 = math.degrees(np.angle(g0))
    step = (math.degrees(np.angle(g1)) - phase0 + 180) % 360 - 180
    phase = phase0 + share * step
    # a loop's phase at crossover lies between -270 and +90 degrees
    return {"crossover_mhz": math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0))) / 1e6,
            "phase_margin_deg": 180 + ((phase + 270) % 360 - 270)}


def loop_gain(waves, frequencies, start, stop):
    """Gain and phase at each tone, crossover and phase margin."""
    gains = loop_tones(waves, frequencies, start, stop)
    return tone_figures(gains) | crossover(gains)


def wake_steps(waves):
    """Starts of the rising and falling load steps of the wake bench, from the load current.

    Each step is a linear 10 ns edge, so it starts half an edge before the current passes midway.
    """
    time, iload = need(waves, "time", "iload")
    middle = sum(WAKE_LOAD) / 2
    rises = rising_edges(time, iload, middle)
    if not len(rises):
        raise BadInput("the load never steps up")
    falls = rising_edges(time, -iload, -middle)
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise BadInput("the load never steps back")
    return float(rises[0]) - WAKE_EDGE / 2, float(falls[0]) - WAKE_EDGE / 2


def until(waves, stop):
    """The waves up to stop.

    The wake deck stops the simulator once its last step has been followed, and ngspice then fills
    the rest of its time grid with zeros, which this leaves out. A run that ends before stop, or
    whose supplies fall to zero before it, fails.
    """
    time, = need(waves, "time")
    keep = time <= stop + 1e-15
    if stop - time[keep][-1] > PERIOD / 10:
        raise BadInput(f"the run ends at {1e9 * time[keep][-1]:.1f} ns, before {1e9 * stop:.1f} ns")
    kept = {name: values[keep] for name, values in waves.items()}
    check_supplies(kept)
    return kept


def wake_response(waves, rise, fall, end):
    """Peak deviation and recovery of the wake bench's two steps, the rise judged up to the fall."""
    figures = {}
    for direction, step, stop in (("rise", rise, fall), ("fall", fall, end)):
        result = load_step(waves, direction, step, stop)
        figures[f"deviation_{direction}_mv"] = result["deviation_mv"]
        figures[f"recovery_{direction}_ns"] = result["recovery_ns"]
    return figures


def wake_plateau(waves, fall):
    """Ripple and pump enable pulses over the last WAKE_PLATEAU of the 200 mA plateau."""
    time, vout = need(waves, "time", "vout")
    start = fall - WAKE_PLATEAU
    inside = window(time, start, fall)
    return {"ripple_mv": 1e3 * float(vout[inside].max() - vout[inside].min())} | pump_fires(waves, start, fall)


def wake_start(waves, setting, rise):
    """When the step came, from EN and from the start of the output's last stay within the band.

    The deck steps at the first tick after the output has stayed WAKE_STAY within the band. A step
    that comes sooner after the stay began, or more than WAKE_LAG later, or while the output is
    outside the band, was not placed as the bench intends, so it fails.
    """
    time, vout = need(waves, "time", "vout")
    before = window(time, WAKE_ENABLE, rise)
    t, v = time[before], vout[before]
    outside = np.abs(v - setting) >= WAKE_BAND * setting
    if outside[-1]:
        raise BadInput("the output is outside the band when the step comes")
    if not outside.any():
        raise BadInput("the output is within the band from EN on")
    entry = float(t[np.nonzero(outside)[0][-1] + 1])
    stay = rise - entry
    if not WAKE_STAY - PERIOD / 10 <= stay <= WAKE_STAY + WAKE_LAG:
        raise BadInput(f"the step comes {1e9 * stay:.1f} ns after the output enters the band for good")
    return {"step_after_en_ns": 1e9 * (rise - WAKE_ENABLE), "in_band_ns": 1e9 * stay}


def wake_bench(waves, setting, rise, fall):
    """The wake bench's own figures, from the run cut at the end of its second step."""
    end = stop_of(waves)
    return [lambda: wake_response(waves, rise, fall, end),
            lambda: wake_plateau(waves, fall),
            lambda: wake_start(waves, setting, rise)]


# benches

def stop_of(waves):
    time, = need(waves, "time")
    return float(time[-1])


def steady_bench(waves, setting, count_pumps):
    start = STEADY_END - STEADY_CYCLES * PERIOD
    parts = [lambda: steady(waves, start, STEADY_END, setting), lambda: drift(waves, start, STEADY_END)]
    if count_pumps:
        parts.append(lambda: pump_fires(waves, start, STEADY_END))
    else:
        parts.append(lambda: losses(waves, start, STEADY_END))
    return parts


def step_bench(waves, setting, direction, phase):
    step = STEP_AT + phase
    return [lambda: load_step(waves, direction, step, STEP_END),
            lambda: excursions(waves, direction, step, STEP_END),
            lambda: pump_action(waves, direction, step, STEP_END, setting)]


def run_sound(waves):
    check_enables(waves)
    return {}


def start_bench(waves, names, prebias):
    def settled():
        return dict(zip(names, settle(waves, START_ENABLE, stop_of(waves))))

    def dip():
        time, vout = need(waves, "time", "vout")
        enabled = window(time, START_ENABLE, stop_of(waves))
        return {"prebias_dip_mv": 1e3 * (0.6 - float(vout[enabled].min()))}

    return [settled, dip] if prebias else [settled]


def bench_parts(bench, waves, setting, phase):
    """The bench's figures as a list of calls, so that one that fails does not hide the others.

    Every converter bench checks the pump enables, so that a run whose logic put out an unknown
    value fails, and the figures read from the enables are then left out. Each bench ends with the
    stress and VDDL-side figures from its second cycle on.
    """
    if bench == "wake":
        # every figure, the common ones too, comes from the run up to the end of its second step
        try:
            rise, fall = wake_steps(waves)
            waves = until(waves, fall + WAKE_HOLD)
        except BadInput as error:
            problem = error

            def failed():
                raise problem
            return [failed]
        parts = wake_bench(waves, setting, rise, fall)
    elif bench in ("steady_150", "steady_200"):
        parts = steady_bench(waves, setting, count_pumps=bench == "steady_200")
    elif bench in ("load_rise", "load_fall"):
        parts = step_bench(waves, setting, bench[len("load_"):], phase)
    elif bench in ("startup", "startup_prebias"):
        names = ("settle_ns", "startup_final_v") if bench == "startup" else ("prebias_settle_ns", "prebias_final_v")
        parts = start_bench(waves, names, prebias=bench == "startup_prebias")
    else:
        @functools.cache
        def tones():
            return loop_tones(waves, LOOP_TONES, LOOP_START, LOOP_STOP)
        parts = [lambda: tone_figures(tones()), lambda: crossover(tones())]
    return [lambda: run_sound(waves)] + parts + [
        lambda: stress(waves, PERIOD, stop_of(waves)), lambda: vddl_side(waves, PERIOD, stop_of(waves))]


BENCHES = ("steady_150", "steady_200", "load_rise", "load_fall", "startup", "startup_prebias", "loop_gain", "wake")


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BadInput(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--folder", default=".", help="where the deck wrote waves.txt")
    parser.add_argument("--vsel", type=float, default=1, help="1 for the 1.2 V setting, 0 for 1.0 V")
    parser.add_argument("--phase-ns", type=float, default=0, help="the load step's delay after a clock edge")
    args = parser.parse_args(argv)
    setting = 1.2 if args.vsel > 0.5 else 1.0
    return report(args.folder, lambda waves: bench_parts(args.bench, waves, setting, 1e-9 * args.phase_ns), "figures")


def report(folder, parts_of, label):
    """Print every part's figures from folder/waves.txt; 1 if the file or any part fails."""
    try:
        waves = read_waves(Path(folder) / "waves.txt")
    except BadInput as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    failed = False
    for part in parts_of(waves):
        try:
            print_figures(part())
        except BadInput as error:
            print(f"{label}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
