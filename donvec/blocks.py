"""Figures of the block benches (bias, quad, output), from the tables that each deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import phase
from .post import logged, read_waves, window_mean

UNITS = 26
SINKS = 48
SETTLE_BAND = 0.01

QUAD_COUNTS = (5, 9, 12, 13)
QUAD_PERIODS = 1

REST_UNITS = 9
SWING_UNITS = 18


def read_point(path):
    """{vector name: value} of an operating point written by wrdata as one row."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the simulation wrote no operating point")
    with path.open() as stream:
        names = stream.readline().split()
        try:
            rows = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise SystemExit(f"{path} is not a table of numbers: {error}")
    if not names or rows.shape != (1, len(names)) or not np.all(np.isfinite(rows)):
        raise SystemExit(f"{path} does not hold one readable row of {len(names)} values")
    return dict(zip(names, rows[0]))


def settle_time(t, value, final, band=SETTLE_BAND):
    """First time after which value stays within band x final of final, or None if it never does."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if not final > 0:
        return None
    error = np.abs(value - final) - band * final
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        return None

    # crossing into the band between the last sample outside and the next
    share = error[last] / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))


def bias(folder):
    folder = Path(folder)
    point = read_point(folder / "bias_op.dat")
    start = read_waves(folder / "bias_start.dat")
    unit = point["i(vdump_meter)"] / UNITS

    print(f"unit_ua = {unit * 1e6:.4f}")
    print(f"follower_ref_ua = {point['follower_ref'] * 1e6:.4f}")
    print(f"sink_ua = {point['sinks'] / SINKS * 1e6:.4f}")
    print(f"bias_supply_ua = {point['i(vbias_meter)'] * 1e6:.4f}")
    for line in ("vbn", "vbc", "vbf"):
        print(f"{line}_v = {point[f'v({line})']:.4f}")

    settled = settle_time(start["time"], start["i(vdump_meter)"] / UNITS, unit)
    if settled is None:
        print(f"the unit current never stays within {100 * SETTLE_BAND:g} % of {unit * 1e6:.4f} uA", file=sys.stderr)
        print("startup_settled = 0")
    else:
        print(f"startup_us = {settled * 1e6:.4f}")
        print("startup_settled = 1")


def lag_deg(reference, phasor):
    """Phase lag in degrees of phasor behind reference, wrapped into (-180, 180]."""
    return phase.wrap(math.degrees(np.angle(reference) - np.angle(phasor)))


def quad_figures(folder):
    """Lag, amplitude and tail minimum of each slice of the quad bench, and the feedthrough of both quads."""
    folder = Path(folder)
    waves = read_waves(folder / "quad.dat")
    f_lo = logged(folder, "lo_hz")
    t = waves["time"]
    stop = t[-1]
    start = stop - QUAD_PERIODS / f_lo
    inside = (t >= start) & (t <= stop)

    def phasor(plus, minus):
        return phase.fundamental(t, waves[plus] - waves[minus], f_lo, start, stop)

    def level(plus, minus):
        return window_mean(t, (waves[plus] + waves[minus]) / 2, start, stop)

    lo_i = phasor("v(lo_ip_src)", "v(lo_in_src)")
    lo_q = phasor("v(lo_qp_src)", "v(lo_qn_src)")
    if not (abs(lo_i) > 0 and abs(lo_q) > 0):
        raise SystemExit("an lo source has no fundamental")

    result = {"f_lo": f_lo, "lo": lo_i, "lo_q": lo_q, "nodes": {}, "outputs": {}, "levels": {}, "lags": {}, "quad_lags": {},
              "amplitudes": {}, "quad_amplitudes": {}, "tails": {}}
    for count in QUAD_COUNTS:
        out = phasor(f"v(op{count})", f"v(on{count})")
        node = phasor(f"v(xs{count}.outp)", f"v(xs{count}.outn)")
        result["lags"][count] = lag_deg(lo_i, out)
        result["quad_lags"][count] = lag_deg(lo_i, node)
        result["amplitudes"][count] = abs(out)
        result["quad_amplitudes"][count] = abs(node)
        result["nodes"][count] = node
        result["outputs"][count] = out
        result["levels"][count] = level(f"v(xs{count}.outp)", f"v(xs{count}.outn)")
        result["tails"][count] = float(np.min(waves[f"v(xs{count}.ip)"][inside]))

    # amplitude follows the unit count, so a dead or missing slice fails here
    full = result["amplitudes"][max(QUAD_COUNTS)]
    weak = [count for count in QUAD_COUNTS
            if not result["amplitudes"][count] > phase.WEAK_FRACTION * full * count / max(QUAD_COUNTS)]
    if weak or not full > 0:
        raise SystemExit(f"unit counts {weak} give under a quarter of their expected fundamental")

    # q quad on 9 units against its own lo, for the i/q skew
    q_node = phasor("v(xq9.outp)", "v(xq9.outn)")
    if not abs(q_node) > phase.WEAK_FRACTION * result["quad_amplitudes"][9]:
        raise SystemExit("the q slice gives under a quarter of the i slice's fundamental")
    result["q_quad_lag_9"] = lag_deg(lo_q, q_node)
    result["q_node_9"] = q_node
    result["tails"]["q9"] = float(np.min(waves["v(xq9.qp)"][inside]))

    # both quads on 9 units, as code 2, whose output leads the i lo by about 45 deg
    both = phasor("v(xiq9.outp)", "v(xiq9.outn)")
    if not abs(both) > phase.WEAK_FRACTION * result["quad_amplitudes"][9]:
        raise SystemExit("the slice of both quads gives under a quarter of the i slice's fundamental")
    result["both_quad_lag_9"] = lag_deg(lo_i, both)
    result["both_node_9"] = both
    if "v(opiq9)" in waves:
        result["both_output_9"] = phasor("v(opiq9)", "v(oniq9)")
        result["both_level_9"] = level("v(xiq9.outp)", "v(xiq9.outn)")

    # 13 units on the negative tail, whose own lag the model carries apart
    if "v(xn13.outp)" in waves:
        result["negative_node_13"] = phasor("v(xn13.outp)", "v(xn13.outn)")
        result["tails"]["n13"] = float(np.min(waves["v(xn13.in)"][inside]))

    # no unit on any tail, so what reaches the output is the feedthrough of both quads
    result["feedthrough"] = phasor("v(xs0.outp)", "v(xs0.outn)")
    result["levels"][0] = level("v(xs0.outp)", "v(xs0.outn)")
    return result


def quad(folder):
    result = quad_figures(folder)
    lags, quad_lags = result["lags"], result["quad_lags"]
    picoseconds = 1e12 / 360 / result["f_lo"]
    table = ["units  lag_ps  quad_lag_ps  fundamental_mvpp  quad_mvpp  tail_min_v"]
    for count in QUAD_COUNTS:
        table.append(f"{count:5d}  {lags[count] * picoseconds:6.2f}  {quad_lags[count] * picoseconds:11.2f}"
                     f"  {2e3 * result['amplitudes'][count]:16.1f}  {2e3 * result['quad_amplitudes'][count]:9.1f}"
                     f"  {result['tails'][count]:10.4f}")
    (Path(folder) / "quad.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    for count in QUAD_COUNTS:
        print(f"lag_{count}_ps = {lags[count] * picoseconds:.3f}")
    for count in QUAD_COUNTS:
        print(f"quad_lag_{count}_ps = {quad_lags[count] * picoseconds:.3f}")
    print(f"lag_spread_deg = {max(lags.values()) - min(lags.values()):.4f}")
    print(f"quad_lag_spread_deg = {max(quad_lags.values()) - min(quad_lags.values()):.4f}")
    print(f"iq_skew_ps = {(result['q_quad_lag_9'] - quad_lags[9]) * picoseconds:.3f}")
    print(f"both_excess_lag_ps = {(result['both_quad_lag_9'] + 45 - quad_lags[9]) * picoseconds:.3f}")
    feed = 20 * math.log10(abs(result["feedthrough"]) / result["quad_amplitudes"][13]) if abs(result["feedthrough"]) > 0 else -300
    print(f"feedthrough_db = {feed:.2f}")
    print(f"tail_min_v = {min(result['tails'].values()):.4f}")


def output(folder):
    folder = Path(folder)
    point = read_point(folder / "output_op.dat")
    sweep = read_waves(folder / "output_dc.dat")
    ac = read_waves(folder / "output_ac.dat")
    unit = logged(folder, "unit_a")

    drive = next(iter(sweep.values()))
    if not (abs(drive[0]) <= 1e-3 * unit and abs(drive[-1] - SWING_UNITS * unit) <= 1e-3 * unit):
        raise SystemExit(f"the sweep runs from {drive[0]:g} to {drive[-1]:g} A, not 0 to {SWING_UNITS} units")
    levels = np.concatenate((sweep["v(op)"], sweep["v(on)"]))

    frequency = ac["frequency"]
    quad_node = ac["outp_re"] + 1j * ac["outp_im"]
    follower = ac["op_re"] + 1j * ac["op_im"]
    gain = (follower[0] / quad_node[0]).real
    pole = corner_frequency(frequency, np.abs(quad_node))

    print(f"op_min_v = {np.min(levels):.4f}")
    print(f"op_max_v = {np.max(levels):.4f}")
    print(f"follower_gain = {gain:.4f}")
    print(f"pole_mhz = {pole / 1e6:.2f}")
    print(f"supply_ma = {(point['supply'] - 2 * REST_UNITS * unit) * 1e3:.4f}")


def corner_frequency(frequency, magnitude):
    """Frequency at which magnitude first falls 3 dB under its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    level = 20 * np.log10(np.asarray(magnitude, dtype=float) / magnitude[0]) + 10 * math.log10(2)
    below = np.flatnonzero(level < 0)
    if below.size == 0 or below[0] == 0:
        raise SystemExit("the response does not fall 3 dB inside the swept range")
    high = below[0]
    share = level[high - 1] / (level[high - 1] - level[high])
    low_log, high_log = np.log10(frequency[high - 1]), np.log10(frequency[high])
    return float(10 ** (low_log + share * (high_log - low_log)))


BENCHES = {"bias": bias, "quad": quad, "output": output}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m donvec.blocks {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
