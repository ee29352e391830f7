import math

import numpy as np
import pytest

from donvec import blocks

LO = 250e6
PERIOD = 1 / LO
RAMP = 125e-12


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([np.atleast_1d(columns[name]) for name in names]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# bias

def bias_record(folder, unit=20.6e-6, tau=0.2e-6, start=1e-6, end_error=0.0):
    write_table(folder / "bias_op.dat", {
        "vbn": 0.79, "v(vbn)": 0.79, "v(vbc)": 1.05, "v(vbf)": 0.88,
        "i(vdump_meter)": 26 * unit, "i(vbias_meter)": 52e-6, "sinks": blocks.SINKS * 20.8e-6,
        "follower_ref": 21.1e-6})
    t = np.linspace(0, 4e-6, 4001)
    trace = unit * (1 - np.exp(-np.clip(t - start, 0, None) / tau)) * (1 + end_error * (t / t[-1]) ** 8)
    write_table(folder / "bias_start.dat", {"time": t, "i(vdump_meter)": 26 * trace})
    (folder / "run.log").write_text("supply_v = 1.8\n")


def test_bias_known_record(tmp_path, capsys):
    bias_record(tmp_path)
    blocks.bias(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["unit_ua"] == pytest.approx(20.6, abs=1e-3)
    assert found["sink_ua"] == pytest.approx(20.8, abs=1e-3)
    assert found["follower_ref_ua"] == pytest.approx(21.1, abs=1e-3)
    assert found["bias_supply_ua"] == pytest.approx(52.0, abs=1e-3)
    assert (found["vbn_v"], found["vbc_v"], found["vbf_v"]) == (0.79, 1.05, 0.88)
    assert found["startup_us"] == pytest.approx(1 + 0.2 * math.log(100), abs=2e-3)
    assert found["startup_settled"] == 1


def test_bias_never_settling_fails_its_figure(tmp_path, capsys):
    bias_record(tmp_path, end_error=0.03)
    blocks.bias(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["startup_settled"] == 0
    assert "startup_us" not in found


def test_settle_time_from_above_and_below():
    t = np.linspace(0, 10, 10001)
    rising = 1 - np.exp(-t)
    falling = 1 + np.exp(-t / 2)
    assert blocks.settle_time(t, rising, 1.0) == pytest.approx(math.log(100), abs=1e-3)
    assert blocks.settle_time(t, falling, 1.0) == pytest.approx(2 * math.log(100), abs=1e-3)
    assert blocks.settle_time(t, rising, 0.0) is None
    assert blocks.settle_time(t, rising, -1.0) is None


@pytest.mark.parametrize("name", ["bias_op.dat", "bias_start.dat"])
def test_bias_missing_table_fails(tmp_path, name):
    bias_record(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(SystemExit):
        blocks.bias(tmp_path)


def test_bias_garbled_point_fails(tmp_path):
    bias_record(tmp_path)
    (tmp_path / "bias_op.dat").write_text("vbn v(vbn) v(vbc)\n0.79 nan 1.05\n")
    with pytest.raises(SystemExit):
        blocks.bias(tmp_path)
    (tmp_path / "bias_op.dat").write_text("vbn v(vbn) v(vbc)\n0.79 0.79\n")
    with pytest.raises(SystemExit):
        blocks.bias(tmp_path)


# quad

def lo_source(t, high, rise=0.75 * PERIOD):
    """The deck's pulse: low vdd - 0.5, rising at rise - ramp / 2, high for 0.5 T - ramp."""
    low = high - 0.5
    phase = np.mod(t - (rise - RAMP / 2), PERIOD)
    level = np.interp(phase, [0, RAMP, PERIOD / 2, PERIOD / 2 + RAMP, PERIOD], [0, 1, 1, 0, 0])
    return low + 0.5 * level, high - 0.5 * level


QUAD_LAGS = {5: 318e-12, 9: 323e-12, 12: 327e-12, 13: 330e-12}
FOLLOWER_LAG = 190e-12


def quad_record(folder, lags=QUAD_LAGS, dead=None, q_lag=QUAD_LAGS[9], feed=0.0, both_lag=QUAD_LAGS[9]):
    t = np.linspace(0, 30e-9, 30001)
    columns = {"time": t}
    columns["v(lo_ip_src)"], columns["v(lo_in_src)"] = lo_source(t, 1.8)
    columns["v(lo_qp_src)"], columns["v(lo_qn_src)"] = lo_source(t, 1.8, rise=0.5 * PERIOD)

    # q leads i by a quarter period, feedthrough in phase with the i lo
    q_out = 0.27 * np.cos(2 * np.pi * LO * (t - q_lag) + np.pi / 2)
    columns["v(opq9)"], columns["v(onq9)"] = 0.6 + 0.35 * q_out, 0.6 - 0.35 * q_out
    columns["v(xq9.outp)"], columns["v(xq9.outn)"] = 1.6 + q_out / 2, 1.6 - q_out / 2
    columns["v(xq9.qp)"] = 0.8 + 0.1 * np.abs(np.sin(2 * np.pi * LO * t))
    both_out = 0.38 * np.cos(2 * np.pi * LO * (t - both_lag) + np.pi / 4)
    columns["v(xiq9.outp)"], columns["v(xiq9.outn)"] = 1.55 + both_out / 2, 1.55 - both_out / 2
    feed_out = feed * np.cos(2 * np.pi * LO * t)
    columns["v(op0)"], columns["v(on0)"] = 0.6 + 0.35 * feed_out, 0.6 - 0.35 * feed_out
    columns["v(xs0.outp)"], columns["v(xs0.outn)"] = 1.6 + feed_out / 2, 1.6 - feed_out / 2
    for count in blocks.QUAD_COUNTS:
        amplitude = 0.0 if count == dead else 0.03 * count
        quad_out = amplitude * np.cos(2 * np.pi * LO * (t - lags[count]))
        out = 0.7 * amplitude * np.cos(2 * np.pi * LO * (t - lags[count] - FOLLOWER_LAG))
        columns[f"v(op{count})"], columns[f"v(on{count})"] = 0.6 + out / 2, 0.6 - out / 2
        columns[f"v(xs{count}.outp)"], columns[f"v(xs{count}.outn)"] = 1.6 + quad_out / 2, 1.6 - quad_out / 2
        dip = 0.9 - 0.01 * count
        columns[f"v(xs{count}.ip)"] = dip + 0.1 * np.abs(np.sin(2 * np.pi * LO * t))
    write_table(folder / "quad.dat", columns)
    (folder / "run.log").write_text(f"lo_hz = {LO:e}\n")


def test_quad_known_lags(tmp_path, capsys):
    quad_record(tmp_path)
    blocks.quad(tmp_path)
    found = figures(capsys.readouterr().out)
    for count, lag in QUAD_LAGS.items():
        assert found[f"quad_lag_{count}_ps"] == pytest.approx(lag * 1e12, abs=0.05)
        assert found[f"lag_{count}_ps"] == pytest.approx((lag + FOLLOWER_LAG) * 1e12, abs=0.05)
    spread = (330e-12 - 318e-12) * LO * 360
    assert found["quad_lag_spread_deg"] == pytest.approx(spread, abs=0.005)
    assert found["lag_spread_deg"] == pytest.approx(spread, abs=0.005)
    assert found["tail_min_v"] == pytest.approx(0.77, abs=1e-3)


def test_quad_lead_reads_negative(tmp_path, capsys):
    quad_record(tmp_path, lags={5: -40e-12, 9: -20e-12, 12: 0.0, 13: 20e-12})
    blocks.quad(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["quad_lag_5_ps"] == pytest.approx(-40, abs=0.05)
    assert found["quad_lag_13_ps"] == pytest.approx(20, abs=0.05)
    assert found["quad_lag_spread_deg"] == pytest.approx(60e-12 * LO * 360, abs=0.005)


def test_quad_skew_and_feedthrough(tmp_path, capsys):
    quad_record(tmp_path, q_lag=QUAD_LAGS[9] + 4e-12, feed=0.03 * 13 / 100)
    blocks.quad(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["iq_skew_ps"] == pytest.approx(4.0, abs=0.05)
    assert found["feedthrough_db"] == pytest.approx(-40.0, abs=0.05)
    assert found["both_excess_lag_ps"] == pytest.approx(0.0, abs=0.05)


def test_quad_both_slice_excess_lag(tmp_path, capsys):
    quad_record(tmp_path, both_lag=QUAD_LAGS[9] + 2.5e-12)
    blocks.quad(tmp_path)
    assert figures(capsys.readouterr().out)["both_excess_lag_ps"] == pytest.approx(2.5, abs=0.05)


def test_quad_dead_q_slice_fails(tmp_path):
    quad_record(tmp_path)
    table = (tmp_path / "quad.dat").read_text().splitlines()
    names = table[0].split()
    rows = np.loadtxt(table[1:], ndmin=2)
    for name in ("v(xq9.outp)", "v(xq9.outn)"):
        rows[:, names.index(name)] = 1.6
    write_table(tmp_path / "quad.dat", {name: rows[:, at] for at, name in enumerate(names)})
    with pytest.raises(SystemExit):
        blocks.quad(tmp_path)


def test_quad_dead_slice_fails(tmp_path):
    quad_record(tmp_path, dead=9)
    with pytest.raises(SystemExit):
        blocks.quad(tmp_path)


def test_quad_missing_column_fails(tmp_path):
    quad_record(tmp_path)
    text = (tmp_path / "quad.dat").read_text().replace("v(op12)", "v(op_12)", 1)
    (tmp_path / "quad.dat").write_text(text)
    with pytest.raises(KeyError):
        blocks.quad(tmp_path)


def test_quad_missing_lo_frequency_fails(tmp_path):
    quad_record(tmp_path)
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(SystemExit):
        blocks.quad(tmp_path)


# output

UNIT = 20e-6
LOAD = 850.0
POLE = 440e6
GAIN = 0.76


def output_record(folder, gain=GAIN, stop_units=18):
    drive = np.arange(0, stop_units * UNIT + UNIT / 8, 5e-6)
    outp = 1.8 - LOAD * drive
    write_table(folder / "output_op.dat", {
        "outp": 1.647, "v(outp)": 1.647, "v(op)": 0.62, "supply": 1.64e-3})
    write_table(folder / "output_dc.dat", {
        "i-sweep": drive, "v(outp)": outp, "v(op)": gain * outp - 0.63, "v(on)": np.full_like(drive, 0.62)})
    frequency = np.logspace(6, 10, 161)
    quad_node = -LOAD / (1 + 1j * frequency / POLE)
    follower = gain * quad_node / (1 + 1j * frequency / 3e9)
    write_table(folder / "output_ac.dat", {
        "frequency": frequency, "outp_re": quad_node.real, "outp_im": quad_node.imag,
        "op_re": follower.real, "op_im": follower.imag})
    (folder / "run.log").write_text(f"unit_a = {UNIT:e}\n")


def test_output_known_record(tmp_path, capsys):
    output_record(tmp_path)
    blocks.output(tmp_path)
    found = figures(capsys.readouterr().out)
    assert found["op_max_v"] == pytest.approx(GAIN * 1.8 - 0.63, abs=1e-4)
    assert found["op_min_v"] == pytest.approx(GAIN * (1.8 - LOAD * 18 * UNIT) - 0.63, abs=1e-4)
    assert found["follower_gain"] == pytest.approx(GAIN, abs=1e-3)
    assert found["pole_mhz"] == pytest.approx(POLE / 1e6, rel=2e-3)
    assert found["supply_ma"] == pytest.approx(1.64 - 0.36, abs=1e-4)


def test_output_inverted_follower_reads_negative(tmp_path, capsys):
    output_record(tmp_path, gain=-GAIN)
    blocks.output(tmp_path)
    assert figures(capsys.readouterr().out)["follower_gain"] == pytest.approx(-GAIN, abs=1e-3)


def test_output_short_sweep_fails(tmp_path):
    output_record(tmp_path, stop_units=9)
    with pytest.raises(SystemExit):
        blocks.output(tmp_path)


def test_output_missing_table_fails(tmp_path):
    output_record(tmp_path)
    (tmp_path / "output_ac.dat").unlink()
    with pytest.raises(SystemExit):
        blocks.output(tmp_path)


def test_corner_frequency_needs_the_fall():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(SystemExit):
        blocks.corner_frequency(frequency, 1 / np.abs(1 + 1j * frequency / 1e9))
    assert blocks.corner_frequency(frequency, 1 / np.abs(1 + 1j * frequency / 2e7)) == pytest.approx(2e7, rel=2e-3)
