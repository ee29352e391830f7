#!/usr/bin/env python3
"""Datasheet plots from the run folders that `signoff run signoff/donvec.toml` leaves in build/signoff/donvec."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from donvec import phase, quadgen  # noqa: E402
from donvec.post import (MODES_STOP, RELEASE_EDGE, SQUELCH_DB, SQUELCH_EDGE, SWEEP_CODES, SWEEP_FIRST_EDGE,  # noqa: E402
                         SYMBOL, logged, read_waves)

TYPICAL = "tt_027C_1v80"
SETTLE_CODE = 14


def read_table(path):
    """Columns of a whitespace table with one header line."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make test first")
    lines = path.read_text().splitlines()
    names = lines[0].split()
    rows = np.loadtxt(lines[1:], ndmin=2)
    if rows.shape != (16, len(names)):
        raise SystemExit(f"{path} does not hold 16 codes of {len(names)} columns")
    return {name: rows[:, at] for at, name in enumerate(names)}


def corner_folders(spec, bench):
    """{corner: folder} of a bench's runs at 250 MHz with no mismatch."""
    folders = {path.name: path for path in sorted((spec / bench).glob("*")) if path.is_dir()
               and "f_lo" not in path.name and "sample" not in path.name and "code" not in path.name}
    if not folders:
        raise SystemExit(f"no runs of bench {bench} under {spec}")
    return folders


def figure(width=5.0, height=3.2):
    fig, axes = plt.subplots(figsize=(width, height), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def phase_errors(spec, out):
    fig, axes = figure()
    for corner, folder in corner_folders(spec, "sweep").items():
        table = read_table(folder / "codes.txt")
        axes.plot(table["code"], table["error_deg"], marker="o", markersize=3, linewidth=1, label=corner)
    model = spec / "model" / TYPICAL / "codes.txt"
    if model.is_file():
        table = read_table(model)
        axes.plot(table["code"], table["model_error_deg"], linestyle="--", color="black", linewidth=1,
                  label="model, " + TYPICAL)
    axes.set_xlabel("code")
    axes.set_ylabel("phase error (deg)")
    axes.set_xticks(range(16))
    axes.legend(fontsize=6, ncol=2)
    save(fig, out / "phase_error.png")


def constellation(spec, out):
    table = read_table(corner_folders(spec, "sweep")[TYPICAL] / "codes.txt")
    angle = np.radians(table["phase_deg"] - phase.mean_rotation(table["phase_deg"]))
    fig, axes = figure(3.6, 3.6)
    axes.scatter(table["amplitude_mvpp"] / 2 * np.cos(angle), table["amplitude_mvpp"] / 2 * np.sin(angle), s=14)
    for code in range(16):
        axes.annotate(str(code), (table["amplitude_mvpp"][code] / 2 * 1.1 * np.cos(angle[code]),
                                  table["amplitude_mvpp"][code] / 2 * 1.1 * np.sin(angle[code])),
                      fontsize=6, ha="center", va="center")
    limit = 1.25 * np.max(table["amplitude_mvpp"]) / 2
    axes.set_xlim(-limit, limit)
    axes.set_ylim(-limit, limit)
    axes.set_aspect("equal")
    axes.set_xlabel("I (mV)")
    axes.set_ylabel("Q (mV)")
    save(fig, out / "constellation.png")


def typical_output(spec, bench):
    """Time, v(op) - v(on) and LO frequency of a bench's run at typical."""
    folder = corner_folders(spec, bench)[TYPICAL]
    waves = read_waves(folder / f"{bench}.dat")
    return waves["time"], waves["v(op)"] - waves["v(on)"], logged(folder, "lo_hz")


def settling(spec, out):
    t, signal, f_lo = typical_output(spec, "sweep")
    period = 1 / f_lo
    edge = SWEEP_FIRST_EDGE + SWEEP_CODES.index(SETTLE_CODE) * SYMBOL

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=110, sharex=True)
    window = (t >= edge - 4e-9) & (t <= edge + SYMBOL)
    top.plot((t[window] - edge) * 1e9, signal[window] * 1e3, linewidth=0.8)
    top.set_ylabel("v(op) - v(on) (mV)")
    top.grid(True, linewidth=0.4, alpha=0.6)

    # phase over one lo cycle, slid along after the edge, against the last cycle of the symbol
    final = phase.fundamental(t, signal, f_lo, edge + SYMBOL - period, edge + SYMBOL)
    starts, phasors = phase.sliding(t, signal, f_lo, edge, edge + SYMBOL - period, 0.1e-9)
    change = phase.wrap(np.degrees(np.angle(phasors / final)))
    bottom.plot((starts - edge) * 1e9, change, linewidth=1)
    bottom.axvline(10, color="grey", linewidth=0.8, linestyle="--")
    bottom.set_ylim(-5, 5)
    bottom.set_xlabel(f"time after the clock edge to code {SETTLE_CODE} (ns)")
    bottom.set_ylabel("phase from t - final (deg)")
    bottom.grid(True, linewidth=0.4, alpha=0.6)
    save(fig, out / "settling.png")


def squelch(spec, out):
    t, signal, f_lo = typical_output(spec, "modes")
    period = 1 / f_lo

    # fundamental over one lo cycle, slid along, against the symbol before squelch
    before = phase.fundamental(t, signal, f_lo, SQUELCH_EDGE - period, SQUELCH_EDGE)
    starts, phasors = phase.sliding(t, signal, f_lo, SQUELCH_EDGE - SYMBOL, MODES_STOP - period, 0.05e-9)
    level = 20 * np.log10(np.abs(phasors) / abs(before))

    fig, axes = figure()
    axes.plot((starts - SQUELCH_EDGE) * 1e9, level, linewidth=1)
    axes.axhline(-SQUELCH_DB, color="grey", linewidth=0.8, linestyle="--")
    for edge in (SQUELCH_EDGE, RELEASE_EDGE):
        axes.axvline((edge - SQUELCH_EDGE) * 1e9, color="red", linewidth=0.8, linestyle=":")
    axes.set_xlabel("LO cycle start after the squelch edge (ns)")
    axes.set_ylabel("fundamental (dB)")
    save(fig, out / "squelch.png")


def mismatch(spec, out):
    values = []
    for folder in sorted((spec / "dc_test").glob("*_sample_*")):
        found = re.findall(r"(?m)^max_phase_error_deg\s*=\s*(\S+)", (folder / "post.log").read_text())
        if not found:
            raise SystemExit(f"{folder}/post.log gives no max_phase_error_deg")
        values.append(float(found[-1]))
    if len(values) < 2:
        raise SystemExit("fewer than two mismatch samples of bench dc_test")
    values = np.array(values)
    fig, axes = figure()
    axes.hist(values, bins=12, edgecolor="black", linewidth=0.5)
    axes.axvline(values.mean() + 3 * values.std(ddof=1), color="red", linewidth=1,
                 label=f"mean + 3 sigma = {values.mean() + 3 * values.std(ddof=1):.3f} deg")
    axes.set_xlabel("maximum phase error, test mode at DC (deg)")
    axes.set_ylabel(f"samples of {len(values)}")
    axes.legend(fontsize=7)
    save(fig, out / "mismatch.png")


def quadgen_lock(spec, out):
    fig, axes = figure()
    for duty in ("0.45", "0.55"):
        folder = spec / "quadgen" / f"{TYPICAL}_duty_{duty}"
        waves = read_waves(folder / "quadgen.dat")
        t, i, q = quadgen.line_pairs(waves)
        f = logged(folder, "lo2_hz") / 2
        reset = logged(folder, "reset_s")
        ends, errors, _ = quadgen.cycle_errors(t, i, q, f, reset, t[-1])
        axes.plot((ends - reset) * 1e9, errors, linewidth=1, marker=".", markersize=2,
                  label=f"{float(duty) * 100:.0f} % input duty, stepped at {(logged(folder, 'step_s') - reset) * 1e9:.0f} ns")
    axes.axhspan(-quadgen.LOCK_DEG, quadgen.LOCK_DEG, color="grey", alpha=0.3)
    axes.set_xlabel("time from rst_n rising (ns)")
    axes.set_ylabel("quadrature error D (deg)")
    axes.legend(fontsize=7)
    save(fig, out / "quadgen_lock.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/donvec/spec", help="spec folder of a sign-off run")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args()
    spec, out = Path(arguments.runs), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    phase_errors(spec, out)
    constellation(spec, out)
    settling(spec, out)
    squelch(spec, out)
    mismatch(spec, out)
    quadgen_lock(spec, out)


if __name__ == "__main__":
    main()
