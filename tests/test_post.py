import numpy as np
import pytest

from donvec import post

LO = 250e6
ERRORS = np.array([0.3, -0.2, 0.1, 0.0, -0.4, 0.2, 0.0, 0.1, -0.1, 0.05, 0.0, -0.05, 0.15, 0.0, -0.1, 0.25])
ROTATION = -48.0
DELAY = 1e-9  # clock to steering, as in the circuit


def write_run(folder, name, columns, lines):
    names = list(columns)
    table = np.column_stack([columns[key] for key in names])
    with open(folder / name, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table)
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def sweep_record(folder, late_code=None, late_deg=0.0):
    t = np.linspace(0, 370e-9, 74001)
    phase = np.full_like(t, 9 * 22.5)
    amplitude = np.full_like(t, 0.18)
    for n, code in enumerate(post.SWEEP_CODES):
        edge = post.SWEEP_FIRST_EDGE + n * post.SYMBOL
        inside = t >= edge + DELAY
        phase[inside] = code * 22.5 + ROTATION + ERRORS[code]
        amplitude[inside] = 0.18 * (1 + 0.01 * code)
        if code == late_code:
            phase[inside & (t < edge + 15e-9)] += late_deg
    out = amplitude * np.cos(2 * np.pi * LO * t + np.radians(phase))

    # a 1 ns dip of on to 0.35 V early in a symbol, clear of the phase windows
    dip = (t >= 193e-9) & (t <= 194e-9)
    out[dip] = 0.0
    columns = {"time": t, "v(op)": 0.6 + out / 2, "v(on)": 0.6 - out / 2 - 0.25 * dip,
               "v(xdut.ip)": np.full_like(t, 0.9), "v(xdut.in)": 0.8 + 0.001 * t / 370e-9,
               "v(xdut.qp)": np.full_like(t, 0.7), "v(xdut.qn)": np.full_like(t, 0.95),
               "i(vvdd)": np.full_like(t, -2e-3)}
    write_run(folder, "sweep.dat", columns, [f"lo_hz = {LO:e}", "supply_v = 1.800000e+00"])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_sweep_known_record(tmp_path, capsys):
    sweep_record(tmp_path)
    post.sweep(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["codes_correct"] == 16
    centred = ERRORS - np.mean(ERRORS)
    assert found["max_phase_error_deg"] == pytest.approx(np.max(np.abs(centred)), abs=2e-3)
    assert found["amplitude_spread_db"] == pytest.approx(20 * np.log10(1.15), abs=1e-3)
    assert found["settling_error_deg"] == pytest.approx(0, abs=1e-3)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-6)
    assert found["tail_min_v"] == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("code, late", [(3, 1.5), (12, -2.5)])
def test_sweep_settling_picks_the_late_symbol(tmp_path, capsys, code, late):
    sweep_record(tmp_path, code, late)
    post.sweep(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["settling_error_deg"] == pytest.approx(abs(late), abs=2e-3)


def test_sweep_missing_waveforms_fail(tmp_path):
    (tmp_path / "run.log").write_text("lo_hz = 2.5e8\nsupply_v = 1.8\n")
    with pytest.raises(SystemExit):
        post.sweep(tmp_path)


def test_garbled_waveforms_fail(tmp_path):
    (tmp_path / "sweep.dat").write_text("time v(op) v(on)\n0 1\n1e-9 nan 2\n")
    with pytest.raises((SystemExit, ValueError)):
        post.read_waves(tmp_path / "sweep.dat")


def test_missing_log_value_fails(tmp_path):
    sweep_record(tmp_path)
    (tmp_path / "run.log").write_text("lo_hz = 2.5e8\n")
    with pytest.raises(SystemExit):
        post.sweep(tmp_path)


def test_window_mean_known_answer():
    t = np.array([0, 1, 3, 4.0])
    v = np.array([0, 1, 3, 4.0])
    assert post.window_mean(t, v, 0.5, 3.5) == pytest.approx(2.0)
    assert post.window_mean(t, np.array([2, 2, 6, 6.0]), 0, 4) == pytest.approx(4.0)
    with pytest.raises(SystemExit):
        post.window_mean(t, v, 1, 5)


def dc_record(folder, scale=0.01, offset=0.05):
    t = np.linspace(0, 800e-9, 80001)
    out = np.full_like(t, offset)
    units = post.DC_I_UNITS + post.DC_Q_UNITS
    for n, count in enumerate(units):
        edge = post.DC_FIRST_EDGE + n * post.DC_SYMBOL
        high = (t >= edge + DELAY) & (t < edge + post.DC_SYMBOL / 2 + DELAY)
        low = (t >= edge + post.DC_SYMBOL / 2 + DELAY) & (t < edge + post.DC_SYMBOL + DELAY)
        out[high] = offset + scale * count
        out[low] = offset - scale * count
    write_run(folder, "dc_test.dat", {"time": t, "v(op)": 0.6 + out, "v(on)": np.full_like(t, 0.6)}, [])


def test_dc_test_integer_weights(tmp_path, capsys):
    # the weights 13, 12, 9, 5 alone leave atan2(5, 12) - 22.5 deg
    dc_record(tmp_path)
    post.dc_test(tmp_path)
    found = figures(capsys.readouterr().out)
    expected = np.degrees(np.arctan2(5, 12)) - 22.5
    assert found["max_phase_error_deg"] == pytest.approx(expected, abs=1e-3)


def test_dc_test_dead_array_fails(tmp_path):
    dc_record(tmp_path, scale=0.0)
    with pytest.raises(Exception):
        post.dc_test(tmp_path)


def dac_record(folder, doubled=None, stop=720e-9):
    # lo edges start 62 ps before each half ends, and every level settles with a 0.5 ns time constant
    t = np.linspace(0, stop, int(stop / 10e-12) + 1)
    states = [("i", units) for units in post.DC_I_UNITS] + [("q", units) for units in post.DC_Q_UNITS]
    levels, edges = [], []
    for n, state in enumerate(states):
        component = 0.014 * state[1] * (2 if state == doubled else 1)
        levels += [0.03 + 1.05 * component, 0.03 - 0.95 * component]
        edges += [n * post.DC_SYMBOL, (n + 0.5) * post.DC_SYMBOL]
    out = np.full_like(t, levels[0])
    for edge, before, after in zip(edges[1:], levels, levels[1:]):
        late = t >= edge - 62.5e-12
        out[late] = after + (before - after) * np.exp(-(t[late] - edge + 62.5e-12) / 0.5e-9)
    write_run(folder, "dac_dc.dat", {"time": t, "v(op)": 0.6 + out / 2, "v(on)": 0.6 - out / 2}, [])


def largest_error(i_units, q_units):
    codes = np.arange(16)
    phases = np.arctan2(q_units, i_units) - codes * np.pi / 8
    rotation = np.angle(np.sum(np.exp(1j * phases)))
    return np.max(np.abs(np.degrees(np.angle(np.exp(1j * (phases - rotation))))))


def test_dac_dc_integer_weights(tmp_path, capsys):
    dac_record(tmp_path)
    post.dac_dc(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["max_phase_error_deg"] == pytest.approx(np.degrees(np.arctan2(5, 12)) - 22.5, abs=1e-3)


@pytest.mark.parametrize("doubled", [("i", 5), ("q", -12)])
def test_dac_dc_doubled_state_is_caught(tmp_path, capsys, doubled):
    dac_record(tmp_path, doubled)
    post.dac_dc(tmp_path)
    found = figures(capsys.readouterr().out)
    cos_units = np.array([13, 12, 9, 5, 0, -5, -9, -12, -13, -12, -9, -5, 0, 5, 9, 12], dtype=float)
    sin_units = np.roll(cos_units, 4)
    units = cos_units if doubled[0] == "i" else sin_units
    units[units == doubled[1]] *= 2
    expected = largest_error(cos_units, sin_units)
    assert expected > 10
    assert found["max_phase_error_deg"] == pytest.approx(expected, abs=1e-3)


def test_dac_dc_missing_waveforms_fail(tmp_path):
    with pytest.raises(SystemExit):
        post.dac_dc(tmp_path)


def test_dac_dc_short_run_fails(tmp_path):
    dac_record(tmp_path, stop=700e-9)
    with pytest.raises(SystemExit):
        post.dac_dc(tmp_path)
