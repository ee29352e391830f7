"""Figures of the quadrature generator's benches, from the four LO lines that each deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from . import phase
from .model import check_run
from .post import logged, print_times, read_waves, window_mean

LINES = ("v(lo_ip)", "v(lo_in)", "v(lo_qp)", "v(lo_qn)")
LOCK_DEG = 0.1
REFERENCE_CYCLES = 4
LOCK_BUDGET = 250e-9
STARTUP_BUDGET = 2e-6
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
LEVEL_GRID = 1e-12


def line_pairs(waves):
    """Time and the differential lines I and Q."""
    missing = [name for name in (*LINES, "time") if name not in waves]
    if missing:
        raise SystemExit(f"the waveforms lack {', '.join(missing)}")
    return (waves["time"], waves["v(lo_ip)"] - waves["v(lo_in)"], waves["v(lo_qp)"] - waves["v(lo_qn)"])


def quadrature_error(t, i, q, f, start, stop):
    """(D in degrees, weaker amplitude) over whole cycles [start, stop]: the lead of Q's fundamental
    over I's, less 90 deg."""
    in_phase = phase.fundamental(t, i, f, start, stop)
    quadrature = phase.fundamental(t, q, f, start, stop)
    amplitude = min(abs(in_phase), abs(quadrature))
    if not amplitude > 0:
        raise SystemExit(f"a line has no fundamental from {start:g} to {stop:g} s")
    return phase.wrap(np.degrees(np.angle(quadrature) - np.angle(in_phase)) - 90.0), amplitude


def cycle_errors(t, i, q, f, first, last):
    """(ends, D, weaker amplitude) of each whole cycle from first that ends by last."""
    period = 1 / f
    count = int(np.floor((last - first) * f * (1 + 1e-9)))
    if count < 1:
        raise SystemExit(f"no whole cycle fits from {first:g} to {last:g} s")
    starts, in_phase = phase.sliding(t, i, f, first, first + (count - 1) * period, period)
    _, quadrature = phase.sliding(t, q, f, first, first + (count - 1) * period, period)
    amplitude = np.minimum(np.abs(in_phase), np.abs(quadrature))
    with np.errstate(invalid="ignore"):
        errors = phase.wrap(np.degrees(np.angle(quadrature) - np.angle(in_phase)) - 90.0)
    return starts + period, errors, amplitude


def held_from(ends, errors, amplitude, target, strength):
    """End of the first cycle from which every cycle is within LOCK_DEG of target and at least a
    quarter of strength, or None if the last cycle is not."""
    good = (np.abs(phase.wrap(np.asarray(errors) - target)) <= LOCK_DEG) & (amplitude >= phase.WEAK_FRACTION * strength)
    return phase.lasting_from(ends, good)


def overshoot_pct(errors, final):
    """Largest excursion of D past its final value, against the largest error after the step, in percent."""
    excursion = phase.wrap(np.asarray(errors, dtype=float) - final)
    if excursion.size < 2:
        raise SystemExit("too few cycles after the step")
    peak = int(np.argmax(np.abs(excursion)))
    if not abs(excursion[peak]) > 0:
        raise SystemExit("the step moved D by nothing")
    past = -np.sign(excursion[peak]) * excursion[peak:]
    return float(max(0.0, np.max(past)) / abs(excursion[peak]) * 100)


def line_levels(t, v, start, stop):
    """(low, high): the time-weighted medians of the samples under and over the middle of the swing."""
    grid = np.arange(start, stop, LEVEL_GRID)
    values = np.interp(grid, t, v)
    middle = (np.min(values) + np.max(values)) / 2
    low, high = values[values < middle], values[values >= middle]
    if low.size == 0 or high.size == 0:
        raise SystemExit(f"a line does not switch from {start:g} to {stop:g} s")
    return float(np.median(low)), float(np.median(high))


def crossings(t, v, level):
    """(times, rising) of each crossing of level, linearly interpolated."""
    above = v >= level
    at = np.flatnonzero(above[1:] != above[:-1])
    share = (level - v[at]) / (v[at + 1] - v[at])
    return t[at] + share * (t[at + 1] - t[at]), above[at + 1]


def edge_times(t, v, start, stop):
    """10-90 % times of every whole edge in [start, stop], against the line's own levels."""
    low, high = line_levels(t, v, start, stop)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    lower, lower_rising = crossings(t, v, low + EDGE_LOW * (high - low))
    upper, upper_rising = crossings(t, v, low + EDGE_HIGH * (high - low))

    # each edge from the last crossing of its first level before the crossing of its second
    edges = []
    for first, first_rising, second, second_rising in ((lower, lower_rising, upper, upper_rising),
                                                       (upper, ~upper_rising, lower, ~lower_rising)):
        begins = first[first_rising]
        for end in second[second_rising]:
            before = begins[begins < end]
            if before.size:
                edges.append(end - before[-1])
    if not edges:
        raise SystemExit(f"a line has no whole edge from {start:g} to {stop:g} s")
    return np.array(edges), low, high


def line_figures(waves, windows):
    """Worst edge and the extreme levels of the four lines over the windows."""
    t = waves["time"]
    worst, lows, highs = 0.0, [], []
    for name in LINES:
        for start, stop in windows:
            edges, low, high = edge_times(t, waves[name], start, stop)
            worst = max(worst, float(np.max(edges)))
            lows.append(low)
            highs.append(high)
    return {"edge_ps": worst * 1e12, "line_high_min_v": min(highs), "line_high_max_v": max(highs),
            "line_low_min_v": min(lows), "line_low_max_v": max(lows)}


def lock_result(folder):
    """Figures of bench quadgen: D before and after the duty step, lock, overshoot, edges, levels and power."""
    check_run(folder)
    waves = read_waves(Path(folder) / "quadgen.dat")
    t, i, q = line_pairs(waves)
    f = logged(folder, "lo2_hz") / 2
    period = 1 / f
    reset, step, stop = logged(folder, "reset_s"), logged(folder, "step_s"), t[-1]
    span = REFERENCE_CYCLES * period
    if step - span < reset + LOCK_BUDGET:
        raise SystemExit(f"the step at {step:g} s leaves no room for a lock of {LOCK_BUDGET:g} s from {reset:g} s"
                         f" before the reference cycles")
    if stop - step < 3 * span:
        raise SystemExit(f"the run ends {stop - step:g} s after the step, too soon to judge it")

    before, strength = quadrature_error(t, i, q, f, step - span, step)
    after, _ = quadrature_error(t, i, q, f, stop - span, stop)
    result = {"before": before, "after": after, "worst": max(abs(before), abs(after))}

    ends, errors, amplitude = cycle_errors(t, i, q, f, reset, step)
    locked = held_from(ends, errors, amplitude, before, strength)
    result["lock"] = None if locked is None else locked - reset

    ends, errors, amplitude = cycle_errors(t, i, q, f, step, stop)
    result["overshoot"] = overshoot_pct(errors, after)
    settled = held_from(ends, errors, amplitude, after, strength)
    result["step_settle"] = None if settled is None else settled - step

    windows = [(step - span, step), (stop - span, stop)]
    result |= line_figures(waves, windows)
    vdd = logged(folder, "supply_v")
    result["power_mw"] = max(-window_mean(t, waves["i(vgen)"], start, stop) for start, stop in windows) * vdd * 1e3
    return result


def quadgen(folder):
    result = lock_result(folder)
    print(f"quadrature_error_before_deg = {result['before']:.4f}")
    print(f"quadrature_error_after_deg = {result['after']:.4f}")
    print(f"quadrature_error_deg = {result['worst']:.4f}")
    print(f"overshoot_pct = {result['overshoot']:.3f}")
    for name in ("edge_ps", "power_mw", "line_high_min_v", "line_high_max_v", "line_low_min_v", "line_low_max_v"):
        print(f"{name} = {result[name]:.4f}")
    print_times(result, [(name, f"D does not hold within {LOCK_DEG} deg {event}")
                         for name, event in (("lock", "before the step"), ("step_settle", "by the end of the run"))])


def startup_result(folder):
    """D over the last cycles, and the time from the start of the ramp after which every cycle holds it."""
    check_run(folder)
    waves = read_waves(Path(folder) / "startup.dat")
    t, i, q = line_pairs(waves)
    f = logged(folder, "lo2_hz") / 2
    span = REFERENCE_CYCLES / f
    stop = t[-1]
    if stop - span < STARTUP_BUDGET:
        raise SystemExit(f"the run ends at {stop:g} s, so its reference cycles start before {STARTUP_BUDGET:g} s")

    final, strength = quadrature_error(t, i, q, f, stop - span, stop)
    ends, errors, amplitude = cycle_errors(t, i, q, f, t[0], stop)
    return {"final": final, "settled": held_from(ends, errors, amplitude, final, strength)}


def startup(folder):
    result = startup_result(folder)
    print(f"quadrature_error_deg = {result['final']:.4f}")
    if result["settled"] is None:
        raise SystemExit(f"D does not hold within {LOCK_DEG} deg over the last cycles")
    print(f"startup_us = {result['settled'] * 1e6:.4f}")


BENCHES = {"quadgen": quadgen, "startup": startup}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m donvec.quadgen {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
