"""One-hot gap of the steering groups and clock-to-steering delay, from bench gap."""

import os
import sys
from pathlib import Path

import numpy as np

from .post import logged, read_waves

GROUPS = 8
SWITCH_ON_V = 1.25
FIRST_EDGE = 12e-9
PERIOD = 8e-9
EDGES = 18
RESET_EDGE = 154e-9
WINDOW = 3.5e-9


def crossing(t, v, level, start, stop, rising):
    """First time in [start, stop] at which v crosses level in the given direction, or None."""
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if len(inside) < 2:
        raise SystemExit(f"no samples between {start:g} and {stop:g} s")
    v_in, t_in = v[inside], t[inside]
    above = v_in > level
    steps = np.flatnonzero(above[1:] != above[:-1])
    for step in steps:
        if above[step + 1] == rising:
            fraction = (level - v_in[step]) / (v_in[step + 1] - v_in[step])
            return float(t_in[step] + fraction * (t_in[step + 1] - t_in[step]))
    return None


def longest_below(t, v, level, start, stop):
    """Longest stretch of [start, stop] in which v stays under level, with linear crossings."""
    inside = np.flatnonzero((t >= start) & (t <= stop))
    times, values = t[inside], v[inside]
    low = values < level
    steps = np.flatnonzero(low[1:] != low[:-1])
    fraction = (level - values[steps]) / (values[steps + 1] - values[steps])
    crossings = times[steps] + fraction * (times[steps + 1] - times[steps])
    starts = list(crossings[low[steps + 1]])
    stops = list(crossings[~low[steps + 1]])
    if low[0]:
        starts.insert(0, times[0])
    if low[-1]:
        stops.append(times[-1])
    if len(starts) != len(stops):
        raise SystemExit("unpaired crossings in a gap window")
    return float(max((b - a for a, b in zip(starts, stops)), default=0.0))


def figures(t, clk, reset, lines, vdd):
    """Gaps in ns below half the supply and below SWITCH_ON_V, and the clock-to-steering delay."""
    if len(lines) != 3 * GROUPS:
        raise SystemExit(f"{len(lines)} steering lines, not {3 * GROUPS}")
    half = vdd / 2
    edges = []
    for n in range(EDGES):
        nominal = FIRST_EDGE + n * PERIOD
        at = crossing(t, clk, half, nominal - 0.5e-9, nominal + 0.5e-9, True)
        if at is None:
            raise SystemExit(f"the clock does not rise near {nominal:g} s")
        edges.append(at)
    at = crossing(t, reset, half, RESET_EDGE - 0.5e-9, RESET_EDGE + 0.5e-9, False)
    if at is None:
        raise SystemExit(f"reset is not taken near {RESET_EDGE:g} s")
    edges.append(at)
    if t[-1] < edges[-1] + WINDOW:
        raise SystemExit(f"the run stops at {t[-1]:g} s, before the last window ends")

    gap_half = gap_switch = delay = 0.0
    worst = None
    for index, edge in enumerate(edges):
        for group in range(GROUPS):
            envelope = np.max(lines[3 * group:3 * group + 3], axis=0)
            gap_half = max(gap_half, longest_below(t, envelope, half, edge, edge + WINDOW))
            gap = longest_below(t, envelope, SWITCH_ON_V, edge, edge + WINDOW)
            if gap > gap_switch:
                gap_switch, worst = gap, (edge, group)
        if index == EDGES:
            continue
        for line in lines:
            moved = [crossing(t, line, half, edge, edge + WINDOW, rising) for rising in (True, False)]
            for at in moved:
                if at is not None:
                    delay = max(delay, at - edge)
    return {"gap_half_ns": gap_half * 1e9, "gap_switch_ns": gap_switch * 1e9,
            "clk_to_steering_ns": delay * 1e9, "worst": worst}


def gap(folder):
    waves = read_waves(Path(folder) / "gap.dat")
    vdd = logged(folder, "supply_v")
    lines = np.array([waves[f"v(steer{n})"] for n in range(3 * GROUPS)])
    result = figures(waves["time"], waves["v(clk)"], waves["v(rst_n)"], lines, vdd)
    edge, group = result["worst"] or (0.0, -1)
    print(f"worst gap below {SWITCH_ON_V} V: group {group} after the edge at {edge * 1e9:.3f} ns")
    print(f"gap_half_ns = {result['gap_half_ns']:.4f}")
    print(f"gap_switch_ns = {result['gap_switch_ns']:.4f}")
    print(f"clk_to_steering_ns = {result['clk_to_steering_ns']:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: python3 -m donvec.gap")
    gap(os.environ.get("SIGNOFF_DIR", "."))
