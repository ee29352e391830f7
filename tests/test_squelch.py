import shutil
from pathlib import Path

import numpy as np
import pytest

from donvec import post

CASE = Path(__file__).parent / "cases" / "squelch"
LO = 250e6
EDGE = 8e-9
STOP = 108e-9
REFERENCE = 0.2
RESPONSE = 0.3e-9


def tone(t, amplitude, degrees, harmonic=1):
    return amplitude * np.cos(2 * np.pi * harmonic * LO * t + np.radians(degrees))


def squelch_wave(t, residue_db, before=REFERENCE, late=None):
    """Differential output: the 45 deg code, then a decaying kick and a residue residue_db under it."""
    after = t >= EDGE + RESPONSE
    out = np.where(after, 0.0, tone(t, before, 41.0))
    kick = 0.01 * np.exp(-(t - EDGE) / 6e-9)
    residue = REFERENCE * 10 ** (-residue_db / 20)
    out = out + after * (tone(t, kick, 70.0) + tone(t, residue, -120.0) + tone(t, 20 * residue, 15.0, 2))
    if late is not None:
        out = out + (t > EDGE + post.SQUELCH_HOLD + 1e-12) * tone(t, late, 0.0)
    return out


def times(stop=STOP):
    # uneven steps, finer after every lo edge, as ngspice takes them
    grid = np.arange(0, stop + 1e-15, 50e-12)
    fine = np.concatenate([edge + np.array([5, 15, 30]) * 1e-12 for edge in grid[::20][:-1]])
    return np.unique(np.concatenate((grid, fine)))


def write_case(folder, out, t):
    shutil.copytree(CASE, folder)

    # about 0.8 V of common mode on op and on, with lo ripple that must cancel
    common = 0.8 + 0.004 * np.cos(2 * np.pi * LO * t) + 0.01 * (t > EDGE + RESPONSE)
    table = np.column_stack((t, common + out / 2, common - out / 2))
    with open(folder / "squelch.dat", "w") as stream:
        stream.write("time v(op) v(on)\n")
        np.savetxt(stream, table, fmt="%.12e")


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("residue_db", [80.0, 100.0, 62.0])
def test_known_residue(tmp_path, capsys, residue_db):
    t = times()
    write_case(tmp_path / "run", squelch_wave(t, residue_db), t)
    post.squelch(tmp_path / "run")
    found = figures(capsys.readouterr().out)
    assert found["squelch_attenuation_db"] == pytest.approx(residue_db, abs=0.05)
    assert found["reference_mvpp"] == pytest.approx(400.0, abs=0.5)
    assert found["residue_uvpp"] == pytest.approx(4e5 * 10 ** (-residue_db / 20), rel=6e-3)


def test_swapped_reference_and_residue_reads_negative(tmp_path, capsys):
    # a tone 80 dB under before the edge and the full tone after it
    t = times()
    out = np.where(t < EDGE + RESPONSE, tone(t, REFERENCE * 1e-4, 41.0), tone(t, REFERENCE, -120.0))
    write_case(tmp_path / "run", out, t)
    post.squelch(tmp_path / "run")
    assert figures(capsys.readouterr().out)["squelch_attenuation_db"] == pytest.approx(-80.0, abs=0.05)


def test_window_ends_100_ns_after_the_edge():
    # 40 dB more residue right after the window, and the kick early in squelch, must not count
    t = times(STOP + 8e-9)
    out = squelch_wave(t, 90.0, late=2e-3)
    attenuation, _, _ = post.squelch_attenuation_db(t, out, LO, EDGE)
    assert attenuation == pytest.approx(90.0, abs=0.05)

    # an edge read 4 ns late puts the edge's cycle into the reference
    late, _, _ = post.squelch_attenuation_db(t, out, LO, EDGE + 4e-9)
    assert late < 85


def test_cut_off_waveform_fails(tmp_path):
    t = times()
    short = t <= EDGE + 60e-9
    write_case(tmp_path / "run", squelch_wave(t, 80.0)[short], t[short])
    with pytest.raises(SystemExit, match="short of"):
        post.squelch(tmp_path / "run")
    with pytest.raises(SystemExit, match="short of"):
        post.squelch_attenuation_db(t[short], squelch_wave(t, 80.0)[short], LO, EDGE)


def test_missing_waveform_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    with pytest.raises(SystemExit):
        post.squelch(tmp_path / "run")


def test_missing_edge_in_log_fails(tmp_path):
    t = times()
    write_case(tmp_path / "run", squelch_wave(t, 80.0), t)
    log = tmp_path / "run" / "run.log"
    log.write_text(log.read_text().replace("edge_s", "edge"))
    with pytest.raises(SystemExit, match="edge_s"):
        post.squelch(tmp_path / "run")


def test_aborted_run_fails(tmp_path):
    t = times()
    write_case(tmp_path / "run", squelch_wave(t, 80.0), t)
    log = tmp_path / "run" / "run.log"
    log.write_text(log.read_text() + "\nError: timestep too small\ntran simulation(s) aborted\n")
    with pytest.raises(SystemExit, match="ngspice failed"):
        post.squelch(tmp_path / "run")


def test_silent_output_fails():
    t = times()
    with pytest.raises(SystemExit, match="no fundamental"):
        post.squelch_attenuation_db(t, np.zeros_like(t), LO, EDGE)
