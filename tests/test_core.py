import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from donvec import post
from donvec.model import spice_number, steering

DECK = Path(__file__).resolve().parents[1] / "benches" / "core.sp"
LO = 250e6
FIRST_EDGE = 4e-9
SYMBOL = 10e-9
STOP = FIRST_EDGE + 16 * SYMBOL
ERRORS = np.array([0.3, -0.2, 0.1, 0.0, -0.4, 0.2, 0.0, 0.1, -0.1, 0.05, 0.0, -0.05, 0.15, 0.0, -0.1, 0.25])
ROTATION = -41.0
DELAY = 1e-9


def core_wave(t, errors=ERRORS):
    """Differential output of the schedule, each code switched DELAY after its symbol starts."""
    phase = np.full_like(t, 9 * 22.5 + ROTATION)
    amplitude = np.full_like(t, 0.2)
    for n, code in enumerate(post.SWEEP_CODES):
        inside = t >= FIRST_EDGE + n * SYMBOL + DELAY
        phase[inside] = code * 22.5 + ROTATION + errors[code]
        amplitude[inside] = 0.2 * (1 + 0.01 * code)
    return amplitude * np.cos(2 * np.pi * LO * t + np.radians(phase))


def write_case(folder, out, t, log=None):
    folder.mkdir()
    shutil.copy(DECK, folder / "run.sp")
    table = np.column_stack((t, 0.7 + out / 2, 0.7 - out / 2))
    with open(folder / "core.dat", "w") as stream:
        stream.write("time v(op) v(on)\n")
        np.savetxt(stream, table, fmt="%.12e")
    lines = log or [f"lo_hz = {LO:e}", f"first_edge_s = {FIRST_EDGE:e}", f"symbol_s = {SYMBOL:e}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def times(stop=STOP):
    return np.linspace(0, stop, int(round(stop / 20e-12)) + 1)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_known_errors(tmp_path, capsys):
    t = times()
    write_case(tmp_path / "run", core_wave(t), t)
    post.core(tmp_path / "run")
    found = figures(capsys.readouterr().out)
    centred = ERRORS - np.mean(ERRORS)
    assert found["max_phase_error_deg"] == pytest.approx(np.max(np.abs(centred)), abs=2e-3)
    assert found["codes_correct"] == 16
    assert found["amplitude_spread_db"] == pytest.approx(20 * np.log10(1.15), abs=1e-3)
    assert found["fundamental_45_mvpp"] == pytest.approx(400 * 1.02, abs=0.05)


@pytest.mark.parametrize("code, other", [(3, 11), (11, 3)])
def test_largest_error_is_found_in_either_order(tmp_path, capsys, code, other):
    errors = np.zeros(16)
    errors[code] = 0.9
    errors[other] = -0.5
    t = times()
    write_case(tmp_path / "run", core_wave(t, errors), t)
    post.core(tmp_path / "run")
    assert figures(capsys.readouterr().out)["max_phase_error_deg"] == pytest.approx(0.9 - 0.4 / 16, abs=2e-3)


def test_window_is_the_last_cycle_of_each_symbol(tmp_path, capsys):
    # a 20 deg error over the first 4 ns after each edge is settling and must not count
    t = times()
    early = np.zeros_like(t, dtype=bool)
    for n in range(16):
        start = FIRST_EDGE + n * SYMBOL + DELAY
        early |= (t >= start) & (t < start + 4e-9)
    out = np.where(early, core_wave(t, ERRORS + 20.0), core_wave(t))
    write_case(tmp_path / "run", out, t)
    post.core(tmp_path / "run")
    centred = ERRORS - np.mean(ERRORS)
    assert figures(capsys.readouterr().out)["max_phase_error_deg"] == pytest.approx(np.max(np.abs(centred)), abs=2e-3)


def test_code_switched_inside_the_window_is_caught(tmp_path, capsys):
    t = times()
    late = core_wave(t)
    for n, code in enumerate(post.SWEEP_CODES):
        start = FIRST_EDGE + n * SYMBOL
        inside = (t >= start) & (t < start + SYMBOL - 2e-9)
        previous = post.SWEEP_CODES[n - 1] if n else 9
        late[inside] = (0.2 * np.cos(2 * np.pi * LO * t + np.radians(previous * 22.5 + ROTATION)))[inside]
    write_case(tmp_path / "run", late, t)
    post.core(tmp_path / "run")
    assert figures(capsys.readouterr().out)["max_phase_error_deg"] > 5


def test_cut_off_run_fails(tmp_path):
    t = times()
    short = t <= STOP - 30e-9
    write_case(tmp_path / "run", core_wave(t)[short], t[short])
    with pytest.raises(SystemExit, match="short of|need it"):
        post.core(tmp_path / "run")


def test_missing_waveform_fails(tmp_path):
    t = times()
    write_case(tmp_path / "run", core_wave(t), t)
    (tmp_path / "run" / "core.dat").unlink()
    with pytest.raises(SystemExit):
        post.core(tmp_path / "run")


def test_missing_schedule_fails(tmp_path):
    t = times()
    write_case(tmp_path / "run", core_wave(t), t, [f"lo_hz = {LO:e}", f"first_edge_s = {FIRST_EDGE:e}"])
    with pytest.raises(SystemExit, match="symbol_s"):
        post.core(tmp_path / "run")


def test_aborted_run_fails(tmp_path):
    t = times()
    write_case(tmp_path / "run", core_wave(t), t)
    log = tmp_path / "run" / "run.log"
    log.write_text(log.read_text() + "Error: timestep too small\ntran simulation(s) aborted\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        post.core(tmp_path / "run")


# the deck itself

def deck_text():
    text = DECK.read_text()
    return re.sub(r"\n\+", " ", text)


def deck_value(name):
    found = re.search(rf"(?m)^\.csparam\s+{name}\s*=\s*(\S+)", deck_text())
    return spice_number(found.group(1))


def line_level(points, at):
    """Level of a pwl source of 0 and {vdd} at time at, as 0 or 1, with the ramps in between refused."""
    times = [spice_number(word) for word in points[0::2]]
    levels = [{"0": 0, "{vdd}": 1}[word] for word in points[1::2]]
    level = np.interp(at, times, levels)
    assert level in (0, 1), f"a steering line is mid-ramp at {at:g} s"
    return int(level)


def test_deck_plays_every_code_on_its_lines():
    sources = {int(found.group(1)): found.group(2).split()
               for found in re.finditer(r"(?m)^vsteer(\d+)\s+\S+\s+0\s+pwl\(([^)]*)\)", deck_text())}
    assert sorted(sources) == list(range(24))
    first_edge, symbol = deck_value("first_edge_s"), deck_value("symbol_s")
    assert (first_edge, symbol) == pytest.approx((FIRST_EDGE, SYMBOL), rel=1e-12)

    # the lead, then each code over the whole lo cycle that is read
    for at in np.linspace(0, first_edge, 5):
        assert [line_level(sources[k], at) for k in range(24)] == steering(9)
    for n, code in enumerate(post.SWEEP_CODES):
        end = first_edge + (n + 1) * symbol
        for at in np.linspace(end - 1 / LO, end, 9):
            assert [line_level(sources[k], at) for k in range(24)] == steering(code), f"symbol {n}, code {code}"

    tran = re.search(r"(?m)^tran\s+\S+\s+(\S+)\s+\S+\s+(\S+)", deck_text())
    assert spice_number(tran.group(1)) == pytest.approx(first_edge + 16 * symbol, rel=1e-12)
    assert spice_number(tran.group(2)) <= 100e-12
    assert re.search(r"(?m)^rtie\s+0\s+tie\s", deck_text())
