"""The Verilog-A model of donvec: its fit from block simulations at the run's corner, its runs,
its comparison with the sixteen codes on transistors, and its mismatch yield."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import phase
from .blocks import QUAD_COUNTS, UNITS, corner_frequency, quad, quad_figures
from .post import logged, read_waves
from .tester import I_UNITS, Q_UNITS

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "donvec_model.osdi"
CELLS = ("donvec_bias", "donvec_core", "donvec_logic")

NEXT_STAGE_OHM = 2e3
NEXT_STAGE_FARAD = 1e-12
LO_SWING = 0.5
LO_RAMP = 125e-12
SWITCH_WIDTH = 0.05
MODEL_STOP = 10e-9
FOLLOWER_COUNT = 13

GROUP_UNITS = (5, 4, 3, 1)
GROUP_NAMES = ("i5", "i4", "i3", "i1", "q5", "q4", "q3", "q1")
STEP = 0.01
SKEW_STEP = 1e-12
DRAWS = 10000
YIELD_LIMIT_DEG = 2.5
LEAST_LAG = 4e-12
SHAPING_FLOOR = 0.7


# steering

def array_lines(units):
    """Lines (to positive, to negative, to dump) of the four groups for a signed unit count."""
    used = {0: 0, 5: 1, 9: 2, 12: 3, 13: 4}[abs(units)]
    lines = []
    for group in range(4):
        if group < used:
            lines += [1, 0, 0] if units > 0 else [0, 1, 0]
        else:
            lines += [0, 0, 1]
    return lines


def steering(code):
    return array_lines(I_UNITS[code]) + array_lines(Q_UNITS[code])


# block simulations through the run's header and netlist

def run_deck(bench, header, netlist):
    """A bench deck of benches/ with the run's models and cells in place of its own cell files."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found:
            target = (ROOT / "benches" / found.group(1)).resolve()
            if target.stem in CELLS:
                continue
            line = f".include {target}"
        deck.append(line)
    return "\n".join(deck) + "\n"


ABORT = re.compile(r"(?mi)^.*(timestep too small|simulation\(s\) aborted|\baborted\b).*$")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A number as ngspice reads it (22n, 1meg, 2e-08), or None for an expression or a variable."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        return None
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def run_ends(deck):
    """(table, analysis, last point) of each wrdata that follows a tran or dc line of the deck's control section."""
    ends, analysis = [], None
    inside = False
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif not inside:
            continue
        elif command == "tran":
            if len(words) < 3:
                raise SystemExit(f"the deck's tran line '{line.strip()}' gives no stop time")
            analysis = ("tran", words[2])
        elif command == "dc":
            if len(words) < 4:
                raise SystemExit(f"the deck's dc line '{line.strip()}' gives no last point")
            analysis = ("dc", words[3])
        elif command in ("op", "ac", "noise", "tf", "sens", "pz"):
            analysis = None
        elif command == "wrdata" and analysis:
            last = spice_number(analysis[1])
            if last is None:
                raise SystemExit(f"the end of the deck's {analysis[0]} analysis, {analysis[1]}, is not a number")
            ends.append((words[1], analysis[0], last))
    return ends


def last_point(path):
    """First column of the last row of a wrdata table."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the simulation wrote no table")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines()[1:] if line.strip()]
    try:
        return float(rows[-1][0])
    except (IndexError, ValueError):
        raise SystemExit(f"{path} holds no readable rows")


def check_run(folder):
    """Fail a run whose log shows an error or an aborted analysis, or whose tables stop short.

    ngspice can exit 0 after an aborted analysis and wrdata still writes the part that
    ran, so the last point of each table is held to the deck's end time or last sweep point.
    """
    folder = Path(folder)
    log = "".join((folder / name).read_text(errors="replace")
                  for name in ("run.log", "run.out") if (folder / name).is_file())
    errors = re.findall(r"(?mi)^\s*error\b.*$", log)
    aborts = [found.group(0).strip() for found in ABORT.finditer(log)]
    if errors or aborts:
        raise SystemExit(f"ngspice failed in {folder}: {(errors + aborts)[:3]}")
    if "Transient op" in log:
        raise SystemExit(f"ngspice found no operating point in {folder} and fell back on a transient one")
    for table, analysis, last in run_ends((folder / "run.sp").read_text()):
        reached = last_point(folder / table)
        if abs(reached - last) > 1e-6 * abs(last) + 1e-18:
            raise SystemExit(f"{folder / table} stops at {reached:g}, short of the {analysis} analysis's end at {last:g}")


def simulate(folder, deck):
    """Run a deck in its own folder on one thread; an error, an abort or a run cut short fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with (folder / "run.out").open("w") as stream:
        done = subprocess.run(["ngspice", "-b", "run.sp", "-o", "run.log"], cwd=folder,
                              stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{folder.name}: {seconds:.1f} s of cpu", file=sys.stderr)
    if done.returncode != 0:
        raise SystemExit(f"ngspice failed in {folder} (exit {done.returncode})")
    check_run(folder)
    return folder


def run_blocks(folder, header, netlist, benches):
    """Each block bench in a subfolder of its own."""
    return {bench: simulate(Path(folder) / bench, run_deck(bench, header, netlist)) for bench in benches}


def slice_parts(header, netlist):
    """The quad bench split into its common part, its slice instances and its tran line."""
    deck = run_deck("quad", header, netlist).splitlines()
    end = next(at for at, line in enumerate(deck) if line.lower().startswith(".ends quad_slice"))
    head = deck[:end + 1] + [line for line in deck[end + 1:] if re.match(r"v(vdd|lo)", line, re.IGNORECASE)]
    instances = {}
    for line in deck[end + 1:]:
        if line.lower().startswith(".control"):
            break
        if re.match(r"x\w+\s", line, re.IGNORECASE):
            name = line.split()[0].lower()
            instances[name] = [line]
        elif line.startswith("+") and instances:
            instances[name].append(line)
    tran = [line for line in deck if re.match(r"tran\s", line, re.IGNORECASE)]
    if not instances or len(tran) != 1:
        raise SystemExit("the quad bench holds no slices or not exactly one tran line")
    return head, instances, tran[0]


def run_slices(folder, head, instances, tran, table):
    """Each slice in a run of its own, then one table of every slice on the union of their time points.

    ngspice expands a deck's subcircuits in a time that grows with the square of its
    devices, so separate runs cost far less than one deck of every slice. The samples
    are piecewise linear, so resampling on the union changes no fundamental.
    """
    folder = Path(folder)
    columns, logs = {}, []
    for name, lines in instances.items():
        plus, minus = lines[0].split()[5:7]
        vectors = [f"v({node})" for node in ("lo_ip_src", "lo_in_src", "lo_qp_src", "lo_qn_src", plus, minus)]
        vectors += [f"v({name}.{node})" for node in ("outp", "outn", "ip", "in", "qp")]
        deck = head + lines + [".control", "save " + " ".join(vectors), "set wr_singlescale", "set wr_vecnames",
                               tran, "wrdata slice.dat " + " ".join(vectors), "print lo_hz", ".endc", ".end"]
        run = simulate(folder / name, "\n".join(deck) + "\n")
        columns[name] = read_waves(run / "slice.dat")
        logs.append((run / "run.log").read_text(errors="replace"))
    times = np.unique(np.concatenate([waves["time"] for waves in columns.values()]))
    merged = {"time": times}
    for waves in columns.values():
        for vector, values in waves.items():
            if vector != "time" and vector not in merged:
                merged[vector] = np.interp(times, waves["time"], values)
    with (folder / table).open("w") as stream:
        stream.write(" ".join(merged) + "\n")
        np.savetxt(stream, np.column_stack(list(merged.values())), fmt="%.12e")
    (folder / "run.log").write_text("".join(logs))
    return folder


def run_quad(folder, header, netlist):
    """The quad bench's slices, one run each, and the output stage."""
    head, instances, tran = slice_parts(header, netlist)
    return {"quad": run_slices(Path(folder) / "quad", head, instances, tran, "quad.dat"),
            "output": simulate(Path(folder) / "output", run_deck("output", header, netlist))}


# fit

def lo_difference(t, f_lo):
    """lo_ip - lo_in of the benches' sources: a trapezoid of +/- swing, rising at 0.75 T."""
    period = 1 / f_lo
    shifted = np.mod(t - (0.75 * period - LO_RAMP / 2), period)
    level = np.interp(shifted, [0, LO_RAMP, period / 2, period / 2 + LO_RAMP, period], [0, 1, 1, 0, 0])
    return LO_SWING * (2 * level - 1)


def allpass(t, signal, lag):
    """signal through the model's first-order all-pass of delay lag, 2 x_lp - signal.

    x_lp follows the samples as a piecewise linear input exactly, with the time
    constant lag / 2 of the model's all-pass node.
    """
    if lag <= 0:
        return np.array(signal, dtype=float)
    tau = lag / 2
    low = np.empty_like(signal)
    low[0] = signal[0]
    for k in range(len(t) - 1):
        step = t[k + 1] - t[k]
        slope = (signal[k + 1] - signal[k]) / step
        decay = math.exp(-step / tau)
        low[k + 1] = signal[k + 1] - tau * slope + (low[k] - signal[k] + tau * slope) * decay
    return 2 * low - signal


def switching_ratio(f_lo, lag=0.0, width=SWITCH_WIDTH, periods=3, points=1500):
    """Fundamental of the model's split, tanh of the lo after the all-pass, over that of the lo."""
    period = 1 / f_lo
    t = np.linspace(0, periods * period, periods * points + 1)
    lo = lo_difference(t, f_lo)
    split = np.tanh(allpass(t, lo, lag) / width)
    start = (periods - 1) * period
    return (phase.fundamental(t, split, f_lo, start, t[-1])
            / phase.fundamental(t, lo, f_lo, start, t[-1]))


def solve_lag(angle_of, target, f_lo, name):
    """The all-pass lag at which angle_of(lag) reaches target, in radians; angle_of falls with the lag."""
    low, high = 0.0, 0.2 / f_lo
    if angle_of(low) < target:
        raise SystemExit(f"{name} leads the model's load and switching with no lag at all")
    if angle_of(high) > target:
        raise SystemExit(f"{name} lags the model by more than {high * 1e12:.0f} ps")
    for _ in range(40):
        middle = (low + high) / 2
        if angle_of(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def fit_output(folder):
    """Load, shaping capacitor and the followers' loaded transfer from the output stage alone.

    The shaping capacitor is read with no quad current, at the level of the empty slice. Read at
    9 units a side, its lag at typical exceeded the whole lag of the 5-unit slice.
    """
    folder = Path(folder)
    sweep = read_waves(folder / "output_dc.dat")
    ac = read_waves(folder / "output_ac_empty.dat")
    drive = next(iter(sweep.values()))
    if np.ptp(drive) <= 0:
        raise SystemExit("the output stage's dc sweep does not move")
    load = -np.polyfit(drive, sweep["v(outp)"], 1)[0]
    if not 100 < load < 1e4:
        raise SystemExit(f"the load reads {load:g} ohm")
    pole = corner_frequency(ac["frequency"], np.hypot(ac["outp_re"], ac["outp_im"]))
    loaded = np.polyfit(sweep["v(outp)"], sweep["v(op)"], 2)[::-1]
    return {"load": float(load), "shaping": float(1 / (2 * math.pi * load * pole)), "pole": float(pole),
            "loaded": [float(value) for value in loaded]}


def fit_follower(output, slices, f_lo):
    """Followers' output resistance against their common mode, and open-circuit level, from their
    fundamental in two quad slices at about the codes' swing.

    Each slice's op over outp at the lo frequency sets the resistance by its phase into
    2 kohm and 1 pf; the first slice also sets the slope of the level by its size.
    """
    omega = 2 * math.pi * f_lo
    next_stage = 1 / (1 / NEXT_STAGE_OHM + 1j * omega * NEXT_STAGE_FARAD)
    resistances, levels = [], []
    for output_phasor, node_phasor, level in slices:
        slope = math.tan(-np.angle(output_phasor / node_phasor))
        resistance = slope / (omega * NEXT_STAGE_FARAD - slope / NEXT_STAGE_OHM)
        if not 0 < resistance < NEXT_STAGE_OHM:
            raise SystemExit(f"the follower's output resistance reads {resistance:g} ohm at {level:.3f} V")
        resistances.append(resistance)
        levels.append(level)
    if len(slices) > 1 and not abs(levels[1] - levels[0]) > 1e-3:
        raise SystemExit(f"the follower slices sit at {levels[0]:.4f} and {levels[1]:.4f} V, too close to part")
    by_level = (resistances[1] - resistances[0]) / (levels[1] - levels[0]) if len(slices) > 1 else 0.0

    output_phasor, node_phasor, level = slices[0]
    ratio = output_phasor / node_phasor
    resistance = resistances[0]
    divider = abs(next_stage / (next_stage + resistance))
    follow = np.array(output["loaded"]) * (NEXT_STAGE_OHM + resistance) / NEXT_STAGE_OHM
    gain = follow[1] + 2 * follow[2] * level
    if not gain > 0:
        raise SystemExit(f"the follower's slope reads {gain:g} at {level:.3f} V")
    scale = abs(ratio) / (divider * gain)
    at_level = follow[1] * level + follow[2] * level**2
    return {"follow_0": float(follow[0] + (1 - scale) * at_level), "follow_1": float(scale * follow[1]),
            "follow_2": float(scale * follow[2]), "follow_r": float(resistance), "follow_level": float(level),
            "follow_r_level": float(by_level)}


def fit_quad(quad, unit_current, load, shaping, width=SWITCH_WIDTH):
    """Gain and lag of the quad at each unit count, the lag and gain per unit carried by the loads,
    the i/q skew, the negative tails' own lag and the lo feedthrough.

    A slice's quad output, less the feedthrough of the slice with no unit, is
    Z n Iu gain S(lag) LO, with Z the load and its shaping capacitor and S(lag) the
    model's switching ratio behind its all-pass, so each lag is solved on the model's
    own all-pass and the gain is what is left.
    """
    f_lo = quad["f_lo"]
    omega = 2 * math.pi * f_lo
    impedance = load / (1 + 1j * omega * load * shaping)
    lo, lo_q, feed = quad["lo"], quad["lo_q"], quad["feedthrough"]

    def ratio(lag):
        return switching_ratio(f_lo, lag, width)

    def single(node, reference, name, sign=1):
        target = phase.wrap(math.degrees(np.angle(sign * (node - feed)) - np.angle(impedance) - np.angle(reference)))
        return solve_lag(lambda lag: math.degrees(np.angle(ratio(lag))), target, f_lo, name)

    totals = {count: single(quad["nodes"][count], lo, f"the quad at {count} units") for count in QUAD_COUNTS}
    result = {"skew": single(quad["q_node_9"], lo_q, "the q quad at 9 units") - totals[9]}

    # a single quad's loads carry its own count, those of both quads on 9 units carry 18
    both = quad["both_node_9"] - feed
    target = phase.wrap(math.degrees(np.angle(both) - np.angle(impedance)))
    both_lag = solve_lag(
        lambda lag: phase.wrap(math.degrees(np.angle(ratio(lag) * lo + ratio(lag + result["skew"]) * lo_q))),
        target, f_lo, "the slice of both quads")
    result["load_lag"] = (both_lag - totals[9]) / 9
    single_9 = abs(quad["nodes"][9] - feed) / abs(ratio(totals[9]) * lo)
    result["load_gain"] = (abs(both) / abs(ratio(both_lag) * lo + ratio(both_lag + result["skew"]) * lo_q)
                           / single_9 - 1) / 9

    # units on the negative tail turn the output over
    if "negative_node_13" not in quad:
        raise SystemExit("the quad bench gives no slice on the negative tail")
    negative = single(quad["negative_node_13"], lo, "the quad at 13 units on the negative tail", sign=-1)
    result["tail_n_lag"] = negative - totals[13]

    for count in QUAD_COUNTS:
        lag = totals[count] - result["load_lag"] * count
        if not lag > 0:
            raise SystemExit(f"the quad at {count} units leaves {lag * 1e12:.2f} ps once its load's share is taken off")
        result[f"lag_{count}"] = lag
        result[f"gain_{count}"] = abs(quad["nodes"][count] - feed) / (
            count * unit_current * abs(impedance) * abs(ratio(totals[count])) * abs(lo))

    # feedthrough current from outp to outn gives -2 Z (g + j w c) (lo_i + lo_q) at the output
    coupling = -feed / (2 * impedance * (lo + lo_q))
    result["feed_g"] = coupling.real
    result["feed_c"] = coupling.imag / omega
    return result


def fit(folders):
    """Model parameters from the quad slices and the output stage at the run's corner."""
    quad = quad_figures(folders["quad"])
    output = fit_output(folders["output"])

    # each side of a slice on n units carries n / 2 units on average, so its level falls by load n iu / 2
    counts = np.array(QUAD_COUNTS, dtype=float)
    drops = np.array([quad["levels"][0] - quad["levels"][count] for count in QUAD_COUNTS])
    unit_current = float(2 * np.sum(counts * drops) / (output["load"] * np.sum(counts**2)))
    if not 1e-6 < unit_current < 1e-4:
        raise SystemExit(f"the unit current reads {unit_current:g} A")
    if "both_output_9" not in quad:
        raise SystemExit("the quad bench gives no output of the slice of both quads")
    follower = fit_follower(output, [(quad["outputs"][FOLLOWER_COUNT], quad["nodes"][FOLLOWER_COUNT],
                                      quad["levels"][FOLLOWER_COUNT]),
                                     (quad["both_output_9"], quad["both_node_9"], quad["both_level_9"])], quad["f_lo"])
    shaping, quad_params = switching_shaping(quad, unit_current, output["load"], output["shaping"])
    params = {"unit_current": unit_current, "switch_width": SWITCH_WIDTH,
              "load": output["load"], "shaping": shaping, "static_shaping": output["shaping"]}
    params.update({name: follower[name] for name in ("follow_0", "follow_1", "follow_2", "follow_r", "follow_level",
                                                     "follow_r_level")})
    params.update(quad_params)
    return params, quad, dict(output, **follower)


def switching_shaping(quad, unit_current, load, static, least=LEAST_LAG):
    """The shaping capacitance of the model and the quad fit on it.

    Bench output reads the summing node with the quads off. While they switch, the
    slices of the drawn core lead that node's static pole by a few picoseconds at
    5 units, which an all-pass cannot give, so the capacitance is taken down until
    the shortest lag that the model can form, the fewest units' with every negative
    load, skew and negative-tail term added, is least, and no further.
    """
    def lags(scale):
        try:
            fitted = fit_quad(quad, unit_current, load, scale * static)
        except SystemExit:
            return None
        shortest = (min(fitted[f"lag_{count}"] for count in QUAD_COUNTS) + UNITS * min(0.0, fitted["load_lag"])
                    + min(0.0, fitted["skew"]) + min(0.0, fitted["tail_n_lag"]))
        return fitted if shortest >= least else None

    fitted = lags(1.0)
    if fitted is not None:
        return static, fitted
    low, high = SHAPING_FLOOR, 1.0
    fitted = lags(low)
    if fitted is None:
        raise SystemExit(f"the quad fit fails even with {SHAPING_FLOOR:g} of the static shaping capacitance")
    for _ in range(14):
        middle = (low + high) / 2
        trial = lags(middle)
        if trial is None:
            high = middle
        else:
            low, fitted = middle, trial
    return low * static, fitted


def lag_spread_deg(params, f_lo):
    """Largest minus smallest fitted lag of one quad alone, each with its own count on the loads."""
    lags = [params[f"lag_{count}"] + params["load_lag"] * count for count in QUAD_COUNTS]
    return (max(lags) - min(lags)) * 360 * f_lo


def print_fit(params, f_lo):
    print(f"unit_ua = {params['unit_current'] * 1e6:.4f}")
    print(f"load_ohm = {params['load']:.2f}")
    print(f"shaping_ff = {params['shaping'] * 1e15:.2f}")
    print(f"static_shaping_ff = {params['static_shaping'] * 1e15:.2f}")
    print(f"follower_ohm = {params['follow_r']:.2f}")
    print(f"follower_slope = {params['follow_1']:.4f}")
    print(f"follower_ohm_per_v = {params['follow_r_level']:.2f}")
    for count in QUAD_COUNTS:
        print(f"fit_lag_{count}_ps = {params[f'lag_{count}'] * 1e12:.3f}")
    for count in QUAD_COUNTS:
        print(f"fit_gain_{count} = {params[f'gain_{count}']:.5f}")
    print(f"fit_lag_spread_deg = {lag_spread_deg(params, f_lo):.4f}")
    print(f"load_lag_ps = {params['load_lag'] * 1e12:.4f}")
    print(f"load_gain_pct = {params['load_gain'] * 100:.4f}")
    print(f"skew_ps = {params['skew'] * 1e12:.3f}")
    print(f"tail_n_lag_ps = {params['tail_n_lag'] * 1e12:.3f}")
    print(f"feed_us = {params['feed_g'] * 1e6:.4f}")
    print(f"feed_af = {params['feed_c'] * 1e18:.3f}")


# model runs

def model_deck(variants, f_lo, vdd):
    """Every code of every parameter set, one model instance each, static steering."""
    lines = ["donvec model: each code static, one instance per code and parameter set",
             f".param vdd={vdd!r}", f".param f_lo={f_lo!r}", f".param ramp={LO_RAMP!r}",
             "vvdd vdd 0 {vdd}",
             "vloip lo_ip 0 pulse({vdd-0.5} {vdd} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})",
             "vloin lo_in 0 pulse({vdd} {vdd-0.5} {0.75/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})",
             "vloqp lo_qp 0 pulse({vdd-0.5} {vdd} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})",
             "vloqn lo_qn 0 pulse({vdd} {vdd-0.5} {0.5/f_lo-ramp/2} {ramp} {ramp} {0.5/f_lo-ramp} {1/f_lo})"]
    outputs = []
    for index, params in enumerate(variants):
        cards = " ".join(f"{name}={float(value)!r}" for name, value in sorted(params.items()))
        lines.append(f".model fit{index} donvec_model {cards}")
        for code in range(16):
            name = f"{index}_{code}"
            nodes = " ".join("vdd" if line else "0" for line in steering(code))
            lines.append(f"nmodel{name} lo_ip lo_in lo_qp lo_qn op{name} on{name} vdd 0 {nodes} fit{index}")
            lines.append(f"rop{name} op{name} 0 {NEXT_STAGE_OHM!r}")
            lines.append(f"cop{name} op{name} 0 {NEXT_STAGE_FARAD!r}")
            lines.append(f"ron{name} on{name} 0 {NEXT_STAGE_OHM!r}")
            lines.append(f"con{name} on{name} 0 {NEXT_STAGE_FARAD!r}")
            outputs += [f"v(op{name})", f"v(on{name})"]
    vectors = " ".join(outputs)
    lines += [".control", f"pre_osdi {OSDI}", f"save {vectors}", f"tran 5p {MODEL_STOP!r} 0 5p",
              "set wr_singlescale", "set wr_vecnames", f"wrdata model.dat {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(folder, variants, f_lo, vdd):
    """Phasors of the 16 codes of each parameter set over the last lo cycle of the run."""
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing: run make model")
    simulate(folder, model_deck(variants, f_lo, vdd))
    waves = read_waves(Path(folder) / "model.dat")
    t = waves["time"]
    stop = t[-1]
    return [[phase.fundamental(t, waves[f"v(op{index}_{code})"] - waves[f"v(on{index}_{code})"],
                               f_lo, stop - 1 / f_lo, stop) for code in range(16)]
            for index in range(len(variants))]


def run_codes(folder, header, netlist):
    """Phasors of the 16 codes, each on the quad bench's slice with static steering, over its last lo cycle."""
    head, _, tran = slice_parts(header, netlist)
    instances = {}
    for code in range(16):
        nodes = " ".join("vdd" if line else "0" for line in steering(code))
        instances[f"xcode{code}"] = [f"xcode{code} lo_ip_src lo_in_src lo_qp_src lo_qn_src op{code} on{code} vdd {nodes} quad_slice"]
    folder = run_slices(folder, head, instances, tran, "codes.dat")
    waves = read_waves(folder / "codes.dat")
    f_lo = logged(folder, "lo_hz")
    t = waves["time"]
    stop = t[-1]
    return [phase.fundamental(t, waves[f"v(op{code})"] - waves[f"v(on{code})"], f_lo, stop - 1 / f_lo, stop)
            for code in range(16)]


def errors_of(phasors):
    phasors = np.asarray(phasors, dtype=complex)
    phase.check_amplitudes(np.abs(phasors))
    return phase.phase_errors(np.degrees(np.angle(phasors)))


def compare(model_phasors, transistor_phasors):
    """Per-code difference of absolute phase, model against transistors, and of the phase errors,
    each of those after its own mean rotation."""
    model_phasors = np.asarray(model_phasors, dtype=complex)
    transistor_phasors = np.asarray(transistor_phasors, dtype=complex)
    model_errors = errors_of(model_phasors)
    transistor_errors = errors_of(transistor_phasors)
    return {"model_errors": model_errors, "transistor_errors": transistor_errors,
            "phase": phase.wrap(np.degrees(np.angle(model_phasors / transistor_phasors))),
            "error": phase.wrap(model_errors - transistor_errors),
            "amplitude": np.abs(model_phasors) / np.abs(transistor_phasors) - 1}


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]))


def model_bench():
    folder, header, netlist, vdd = environment()
    params, quad, output = fit(run_quad(folder, header, netlist))
    f_lo = quad["f_lo"]
    print_fit(params, f_lo)

    model = run_model(folder / "model", [params], f_lo, vdd)[0]
    transistors = run_codes(folder / "codes", header, netlist)
    found = compare(model, transistors)

    table = ["code  model_deg  transistor_deg  difference_deg  model_error_deg  transistor_error_deg  error_difference_deg"
             "  model_mvpp  transistor_mvpp"]
    for code in range(16):
        table.append(f"{code:4d}  {math.degrees(np.angle(model[code])):9.3f}  {math.degrees(np.angle(transistors[code])):14.3f}"
                     f"  {found['phase'][code]:14.3f}  {found['model_errors'][code]:15.3f}"
                     f"  {found['transistor_errors'][code]:20.3f}  {found['error'][code]:20.3f}"
                     f"  {2e3 * abs(model[code]):10.1f}  {2e3 * abs(transistors[code]):15.1f}")
    (folder / "codes.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"model_max_phase_error_deg = {np.max(np.abs(found['model_errors'])):.4f}")
    print(f"transistor_max_phase_error_deg = {np.max(np.abs(found['transistor_errors'])):.4f}")
    print(f"max_phase_difference_deg = {np.max(np.abs(found['phase'])):.4f}")
    print(f"max_error_difference_deg = {np.max(np.abs(found['error'])):.4f}")
    print(f"max_amplitude_difference_pct = {100 * np.max(np.abs(found['amplitude'])):.3f}")


def quad_bench():
    """The quad bench's own figures, then the model's fit of its slices and the output stage."""
    folder, header, netlist, vdd = environment()
    folders = run_quad(folder, header, netlist)
    quad(folders["quad"])
    params, quad_result, output = fit(folders)
    print_fit(params, quad_result["f_lo"])


# mismatch yield

def group_currents(folder):
    """The eight group currents of the units bench, in amperes, in the order of GROUP_NAMES."""
    currents = np.array([abs(logged(folder, name)) for name in GROUP_NAMES])
    if not np.all(np.isfinite(currents)) or not np.all(currents > 0):
        raise SystemExit(f"the units bench gives group currents {currents.tolist()}")
    return currents


def unit_sigma(currents):
    """Unit current sigma, relative, from the spread of the eight group means.

    A group of n units carries n times the mean unit current, off by a relative
    amount of variance sigma^2 / n; one degree of freedom goes to the mean.
    """
    counts = np.array(GROUP_UNITS * 2, dtype=float)
    mean = np.sum(currents) / np.sum(counts)
    relative = currents / (counts * mean) - 1
    return float(math.sqrt(np.sum(counts * relative**2) / (len(counts) - 1)))


def without_group_errors(params, currents):
    """Gains of the quad alone, with the sample's own i group currents taken off.

    The single-quad slices run on the i array, so each fitted gain carries the error of
    the groups that it used. The draws add unit errors of their own, so these are removed.
    """
    mean = np.sum(currents) / (2 * sum(GROUP_UNITS))
    used = np.cumsum(currents[:4])
    corrected = dict(params)
    for count, total in zip(QUAD_COUNTS, used):
        corrected[f"gain_{count}"] = params[f"gain_{count}"] * count * mean / total
    return corrected


def sensitivities(params, folder, f_lo, vdd):
    """Nominal phase errors and their change per unit of relative group current and per second of skew."""
    variants = [dict(params, skew=0.0)]
    for array in ("i", "q"):
        first = 0
        for size in GROUP_UNITS:
            variant = dict(params, skew=0.0)
            for unit in range(first, first + size):
                variant[f"unit_{array}{unit}"] = 1 + STEP
            variants.append(variant)
            first += size
    variants.append(dict(params, skew=SKEW_STEP))
    runs = [errors_of(phasors) for phasors in run_model(folder, variants, f_lo, vdd)]
    nominal = runs[0]
    by_group = np.array([phase.wrap(run - nominal) / STEP for run in runs[1:9]])
    by_skew = phase.wrap(runs[9] - nominal) / SKEW_STEP
    return nominal, by_group, by_skew


def draw_yield(nominal, by_group, by_skew, sigma, skew, seed, draws=DRAWS, limit=YIELD_LIMIT_DEG):
    """Share of draws whose worst code stays under limit, and the worst code of each draw.

    Every unit is drawn with a relative sigma, a group's current moves by the mean of its
    units, and each code's error moves by its sensitivities.
    """
    generator = np.random.default_rng(seed)
    units = generator.normal(0.0, sigma, size=(draws, 2 * sum(GROUP_UNITS)))
    edges = np.cumsum((0,) + GROUP_UNITS * 2)
    groups = np.stack([units[:, edges[g]:edges[g + 1]].mean(axis=1) for g in range(len(edges) - 1)], axis=1)
    errors = nominal + by_skew * skew + groups @ by_group
    worst = np.max(np.abs(errors), axis=1)
    return 100.0 * np.mean(worst < limit), worst


def model_yield_bench():
    folder, header, netlist, vdd = environment()
    folders = run_quad(folder, header, netlist)
    folders.update(run_blocks(folder, header, netlist, ("units",)))
    params, quad, output = fit(folders)
    f_lo = quad["f_lo"]
    print_fit(params, f_lo)

    currents = group_currents(folders["units"])
    sigma = unit_sigma(currents)
    nominal, by_group, by_skew = sensitivities(without_group_errors(params, currents), folder / "model", f_lo, vdd)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    share, worst = draw_yield(nominal, by_group, by_skew, sigma, params["skew"], seed)

    print(f"unit_sigma_pct = {100 * sigma:.4f}")
    print(f"nominal_max_error_deg = {np.max(np.abs(nominal + by_skew * params['skew'])):.4f}")
    print(f"draw_mean_max_error_deg = {np.mean(worst):.4f}")
    print(f"draw_3sigma_max_error_deg = {np.mean(worst) + 3 * np.std(worst):.4f}")
    print(f"yield_pct = {share:.3f}")


BENCHES = {"model": model_bench, "model_yield": model_yield_bench, "quad": quad_bench}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: python3 -m donvec.model {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]]()
