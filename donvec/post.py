"""Figures of the benches, from the waveforms that each deck writes into its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import phase, tester

SWEEP_CODES = [(7 * n) % 16 for n in range(16)]
SWEEP_FIRST_EDGE = 30e-9
SYMBOL = 20e-9
SETTLE = 10e-9

MODES_FIRST_EDGE = 10e-9
MODE_RUNS = [("8psk", 8, [0, 3, 6, 1, 4, 7, 2, 5]), ("qpsk", 4, [0, 2, 3, 1]), ("bpsk", 2, [1, 0])]
MODE_SYMBOLS = [(scheme, symbol * 16 // points) for scheme, points, symbols in MODE_RUNS for symbol in symbols]
SQUELCH_EDGE = MODES_FIRST_EDGE + len(MODE_SYMBOLS) * SYMBOL
RELEASE_EDGE = SQUELCH_EDGE + 2 * SYMBOL
MODES_STOP = RELEASE_EDGE + 30e-9
SQUELCH_DB = 40.0
RELEASE_DB = 0.1
RELEASE_DEG = 2.0
SLIDE_STEP = 10e-12

DC_FIRST_EDGE = 70e-9
DC_SYMBOL = 40e-9
DC_AVERAGE = 4e-9
EDGE_MARGIN = 1e-9
DC_I_UNITS = [13, 12, 9, 5, 0, -5, -9, -12, -13]
DC_Q_UNITS = [-13, -12, -9, -5, 0, 5, 9, 12, 13]

SQUELCH_HOLD = 100e-9


def read_waves(path):
    """{vector name: samples} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the simulation wrote no waveforms")
    with path.open() as stream:
        names = stream.readline().split()
        rows = np.loadtxt(stream, ndmin=2)
    if not names or rows.shape[1] != len(names) or len(rows) < 10 or not np.all(np.isfinite(rows)):
        raise SystemExit(f"{path} does not hold a readable table of {len(names)} columns")
    return {name: rows[:, at] for at, name in enumerate(names)}


def logged(folder, name):
    """A value that the deck printed as 'name = number'."""
    text = (Path(folder) / "run.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit(f"the run log does not give {name}")
    return float(found[-1])


def window_mean(t, v, start, stop):
    """Time average of v over [start, stop] from non-uniform samples."""
    if start < t[0] or stop > t[-1] or stop <= start:
        raise SystemExit(f"window {start:g} to {stop:g} s lies outside the run")
    times, values = phase.window(t, v, start, stop)
    return float(np.trapezoid(values, times) / (stop - start))


def symbol_phasors(t, out, f_lo, first_edge, symbol):
    """Phasors of codes 0..15, each over the last LO cycle of its symbol, played in the order SWEEP_CODES."""
    final = {}
    for n, code in enumerate(SWEEP_CODES):
        end = first_edge + (n + 1) * symbol

        # the last symbol's end can land an attosecond past the deck's last point
        if t[-1] < end <= t[-1] * (1 + 1e-12):
            end = t[-1]
        final[code] = phase.fundamental(t, out, f_lo, end - 1 / f_lo, end)
    return [final[code] for code in range(16)]


def sweep_result(folder, table="sweep.dat", first_edge=SWEEP_FIRST_EDGE):
    """Final and early phasors of the 16 codes, their figures, supply power and the lowest tail."""
    waves = read_waves(Path(folder) / table)
    f_lo = logged(folder, "lo_hz")
    vdd = logged(folder, "supply_v")
    period = 1 / f_lo
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]

    phasors = symbol_phasors(t, out, f_lo, first_edge, SYMBOL)
    early = {}
    for n, code in enumerate(SWEEP_CODES):
        edge = first_edge + n * SYMBOL
        early[code] = phase.fundamental(t, out, f_lo, edge + SETTLE, edge + SETTLE + period)
    result = phase.sweep_figures(phasors, [early[code] for code in range(16)])
    result["phasors"] = phasors
    result["waves"] = waves

    start, stop = first_edge, first_edge + 16 * SYMBOL
    result["power_mw"] = -window_mean(t, waves["i(vvdd)"], start, stop) * vdd * 1e3
    inside = (t >= start) & (t <= stop)
    result["tail_min_v"] = float(np.min([waves[f"v(xdut.{node})"][inside] for node in ("ip", "in", "qp", "qn")]))

    # output levels over the whole run, reset and every symbol edge included
    levels = np.concatenate((waves["v(op)"], waves["v(on)"]))
    result["output_min_v"] = float(np.min(levels))
    result["output_max_v"] = float(np.max(levels))
    return result


def code_figures(folder, result, settling=None):
    """Each code's phase, error and amplitude (and settling) into codes.txt and the log, then the
    figures that every sixteen-code bench prints."""
    phasors = result["phasors"]
    table = ["code  phase_deg  error_deg  amplitude_mvpp" + ("  settling_deg" if settling is not None else "")]
    for code in range(16):
        table.append(f"{code:4d}  {math.degrees(np.angle(phasors[code])):9.3f}  {result['errors'][code]:9.3f}"
                     f"  {2e3 * abs(phasors[code]):14.1f}"
                     + (f"  {settling[code]:12.3f}" if settling is not None else ""))
    (Path(folder) / "codes.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    print(f"codes_correct = {result['codes_correct']}")
    print(f"max_phase_error_deg = {result['max_error']:.4f}")
    print(f"amplitude_spread_db = {result['spread_db']:.4f}")


def print_sweep(folder, result):
    code_figures(folder, result, result["settling"])
    print(f"settling_error_deg = {result['max_settling']:.4f}")
    print(f"power_mw = {result['power_mw']:.4f}")
    print(f"tail_min_v = {result['tail_min_v']:.4f}")
    print(f"output_min_v = {result['output_min_v']:.4f}")
    print(f"output_max_v = {result['output_max_v']:.4f}")


def sweep(folder):
    print_sweep(folder, sweep_result(folder))


def sweep_gen(folder):
    """Bench sweep's figures on donvec_top_gen, whose schedule starts after the lock, and the quadrature
    error of the generator's lines over the sweep and its spread over the codes."""
    # imported here because donvec.model imports this module
    from .model import check_run
    from .quadgen import quadrature_error

    check_run(folder)
    first_edge = logged(folder, "first_edge_s")
    result = sweep_result(folder, "sweep_gen.dat", first_edge)
    print_sweep(folder, result)

    waves = result["waves"]
    t = waves["time"]
    i = waves["v(xdut.lo_ip)"] - waves["v(xdut.lo_in)"]
    q = waves["v(xdut.lo_qp)"] - waves["v(xdut.lo_qn)"]
    f_lo = logged(folder, "lo_hz")
    stop = first_edge + 16 * SYMBOL

    # the last symbol's end can land an attosecond past the deck's last point
    if t[-1] < stop <= t[-1] * (1 + 1e-12):
        stop = t[-1]
    whole, _ = quadrature_error(t, i, q, f_lo, first_edge, first_edge + np.floor((stop - first_edge) * f_lo + 1e-6) / f_lo)
    ends = [min(first_edge + (n + 1) * SYMBOL, stop) for n in range(16)]
    each = [quadrature_error(t, i, q, f_lo, end - 1 / f_lo, end)[0] for end in ends]
    print(f"quadrature_error_deg = {whole:.4f}")
    print(f"quadrature_spread_deg = {max(each) - min(each):.4f}")


def core_result(folder):
    """Phasors and figures of the sixteen codes of bench core, whose schedule the deck prints."""
    # imported here because donvec.model imports this module
    from .model import check_run

    check_run(folder)
    waves = read_waves(Path(folder) / "core.dat")
    f_lo = logged(folder, "lo_hz")
    first_edge = logged(folder, "first_edge_s")
    symbol = logged(folder, "symbol_s")
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]
    stop = first_edge + 16 * symbol
    if not (first_edge > 0 and symbol >= 1 / f_lo) or t[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the run ends at {t[-1]:g} s, and its sixteen symbols of {symbol:g} s from {first_edge:g} s"
                         f" need it to reach {stop:g} s")

    phasors = symbol_phasors(t, out, f_lo, first_edge, symbol)
    result = phase.summary(np.degrees(np.angle(phasors)), np.abs(phasors))
    result["phasors"] = phasors
    return result


def core(folder):
    result = core_result(folder)
    code_figures(folder, result)
    print(f"fundamental_45_mvpp = {2e3 * abs(result['phasors'][2]):.3f}")


def modes_result(folder):
    """Phasor and error of every symbol of bench modes, and the times into and out of squelch."""
    waves = read_waves(Path(folder) / "modes.dat")
    f_lo = logged(folder, "lo_hz")
    stop = logged(folder, "stop_s")
    if not math.isclose(stop, MODES_STOP, rel_tol=1e-9):
        raise SystemExit(f"the deck stops at {stop:g} s, the schedule at {MODES_STOP:g} s")
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]
    if t[-1] < stop * (1 - 1e-9):
        raise SystemExit(f"the run ends at {t[-1]:g} s, short of {stop:g} s")
    period = 1 / f_lo

    phasors = []
    for n in range(len(MODE_SYMBOLS)):
        end = MODES_FIRST_EDGE + (n + 1) * SYMBOL
        phasors.append(phase.fundamental(t, out, f_lo, end - period, end))
    phasors = np.array(phasors)
    phases = np.degrees(np.angle(phasors))
    nominal = np.array([code * phase.STEP_DEG for _, code in MODE_SYMBOLS])
    rotation = phase.rotation(phases, nominal)
    errors = phase.wrap(phases - nominal - rotation)

    # a symbol too weak to have a phase counts as wrong
    amplitudes = np.abs(phasors)
    correct = (np.abs(errors) < phase.DECISION_DEG) & (amplitudes > phase.WEAK_FRACTION * np.median(amplitudes))
    schemes = np.array([scheme for scheme, _ in MODE_SYMBOLS])
    result = {"phasors": phasors, "errors": errors, "rotation": rotation, "correct": correct,
              "max_error": float(np.max(np.abs(errors)))}
    for scheme, _, _ in MODE_RUNS:
        result[f"correct_{scheme}"] = int(np.sum(correct[schemes == scheme]))

    before = phase.fundamental(t, out, f_lo, SQUELCH_EDGE - period, SQUELCH_EDGE)
    starts, squelched = phase.sliding(t, out, f_lo, SQUELCH_EDGE, RELEASE_EDGE - period, SLIDE_STEP)
    result["squelch_on"] = phase.down_after(starts, squelched, before, SQUELCH_EDGE, SQUELCH_DB)
    result["squelch_depth_db"] = float(20 * np.log10(abs(before) / abs(squelched[-1])))

    final = phase.fundamental(t, out, f_lo, stop - period, stop)
    starts, released = phase.sliding(t, out, f_lo, RELEASE_EDGE, stop - period, SLIDE_STEP)
    result["squelch_off"] = phase.settled_after(starts, released, final, RELEASE_EDGE, RELEASE_DB, RELEASE_DEG)
    return result


def modes(folder):
    result = modes_result(folder)
    table = ["symbol  scheme  code  phase_deg  error_deg  amplitude_mvpp"]
    for n, (scheme, code) in enumerate(MODE_SYMBOLS):
        phasor = result["phasors"][n]
        table.append(f"{n:6d}  {scheme:>6}  {code:4d}  {math.degrees(np.angle(phasor)):9.3f}"
                     f"  {result['errors'][n]:9.3f}  {2e3 * abs(phasor):14.1f}")
    table.append(f"squelch depth over the last cycle before the release: {result['squelch_depth_db']:.1f} dB")
    (Path(folder) / "symbols.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))

    for scheme, _, _ in MODE_RUNS:
        print(f"symbols_correct_{scheme} = {result[f'correct_{scheme}']}")
    print(f"max_phase_error_deg = {result['max_error']:.4f}")

    print_times(result, [(name, f"{name}: the output is not {wanted} at the end of the {span * 1e9:g} ns after its edge")
                         for name, wanted, span in (("squelch_on", f"{SQUELCH_DB:g} dB down", RELEASE_EDGE - SQUELCH_EDGE),
                                                    ("squelch_off", "at its final value", MODES_STOP - RELEASE_EDGE))])


def print_times(result, events):
    """Each event's time in ns, or a stop with the reasons of those that never came."""
    missed = []
    for name, reason in events:
        if result[name] is None:
            missed.append(reason)
        else:
            print(f"{name}_ns = {result[name] * 1e9:.3f}")
    if missed:
        raise SystemExit("; ".join(missed))


def phase_phasor(folder):
    """Phasor of the output fundamental over the last three LO periods of a phase run."""
    waves = read_waves(Path(folder) / "phase.dat")
    f_lo = logged(folder, "lo_hz")
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]
    stop = t[-1]
    return phase.fundamental(t, out, f_lo, stop - 3 / f_lo, stop)


def phase_bench(folder):
    phasor = phase_phasor(folder)
    print(f"phase_deg = {phase.wrap(math.degrees(np.angle(phasor))):.4f}")
    print(f"fundamental_mvpp = {2e3 * abs(phasor):.3f}")


def dc_readings(path, first_edge):
    """Mean output at each LO polarity of the 18 DC states, 40 ns each from first_edge."""
    waves = read_waves(path)
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]

    # each window ends short of the next lo edge, whose ramp starts 62 ps early
    readings = []
    for n in range(18):
        edge = first_edge + n * DC_SYMBOL
        middle, end = edge + DC_SYMBOL / 2, edge + DC_SYMBOL
        high = window_mean(t, out, middle - EDGE_MARGIN - DC_AVERAGE, middle - EDGE_MARGIN)
        low = window_mean(t, out, end - EDGE_MARGIN - DC_AVERAGE, end - EDGE_MARGIN)
        readings.append((high, low))
    return readings


def report_dc(folder, name, readings):
    """Phase table of the 16 codes from the 18 DC reading pairs, I states first."""
    in_phase = dict(zip(DC_I_UNITS, readings[:9]))
    quadrature = dict(zip(DC_Q_UNITS, readings[9:]))
    result = tester.phases(in_phase, quadrature)

    table = ["code  phase_deg  error_deg"]
    for code in range(16):
        table.append(f"{code:4d}  {result['phases'][code]:9.3f}  {result['errors'][code]:9.3f}")
    (Path(folder) / name).write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"max_phase_error_deg = {result['max_error']:.4f}")


def dc_test(folder):
    report_dc(folder, "tester.txt", dc_readings(Path(folder) / "dc_test.dat", DC_FIRST_EDGE))


def dac_dc(folder):
    report_dc(folder, "phases.txt", dc_readings(Path(folder) / "dac_dc.dat", 0.0))


def squelch_attenuation_db(t, out, f_lo, edge):
    """(dB, reference, residue): the fundamental of the LO cycle before the edge against that of the cycle
    that ends SQUELCH_HOLD after it, with both amplitudes in volts."""
    period = 1 / f_lo
    end = edge + SQUELCH_HOLD
    if t[-1] < end * (1 - 1e-9):
        raise SystemExit(f"the waveform stops at {t[-1]:g} s, short of {end:g} s")

    # edge + hold in floating point can land an attosecond past the deck's last point
    end = min(end, t[-1])
    reference = abs(phase.fundamental(t, out, f_lo, edge - period, edge))
    residue = abs(phase.fundamental(t, out, f_lo, end - period, end))
    if not (reference > 0 and residue > 0):
        raise SystemExit(f"no fundamental to compare: {reference:g} V before the edge, {residue:g} V in squelch")
    return float(20 * np.log10(reference / residue)), reference, residue


def squelch(folder):
    # imported here because donvec.model imports this module
    from .model import check_run

    check_run(folder)
    waves = read_waves(Path(folder) / "squelch.dat")
    t, out = waves["time"], waves["v(op)"] - waves["v(on)"]
    attenuation, reference, residue = squelch_attenuation_db(t, out, logged(folder, "lo_hz"), logged(folder, "edge_s"))
    print(f"reference_mvpp = {2e3 * reference:.3f}")
    print(f"residue_uvpp = {2e6 * residue:.4f}")
    print(f"squelch_attenuation_db = {attenuation:.3f}")


BENCHES = {"sweep": sweep, "sweep_gen": sweep_gen, "core": core, "modes": modes, "phase": phase_bench, "dc_test": dc_test, "dac_dc": dac_dc,
           "squelch": squelch}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m donvec.post {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](os.environ.get("SIGNOFF_DIR", "."))
