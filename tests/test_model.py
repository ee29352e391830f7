import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from donvec import model, phase
from donvec.blocks import QUAD_COUNTS

CASES = Path(__file__).parent / "cases"

LO = 250e6
OMEGA = 2 * math.pi * LO
UNIT = 20e-6
LOAD = 850.0
SHAPING = 380e-15
LAGS = {5: 16e-12, 9: 20e-12, 12: 23.5e-12, 13: 25e-12}
GAINS = {5: 1.0, 9: 0.994, 12: 0.99, 13: 0.989}


def synthetic_quad(lags=LAGS, gains=GAINS, skew=0.0, feed=0j, load_lag=0.0, tail_n_lag=0.0, load_gain=0.0):
    """A quad bench result made from the model's own equations with known lags and gains."""
    impedance = LOAD / (1 + 1j * OMEGA * LOAD * SHAPING)
    lo = 0.63 * np.exp(1j * 0.4)
    lo_q = 1j * lo
    feedthrough = -2 * impedance * feed * (lo + lo_q)
    quad = {"f_lo": LO, "lo": lo, "lo_q": lo_q, "nodes": {}, "feedthrough": feedthrough}
    for count in QUAD_COUNTS:
        lag = lags[count] + load_lag * count
        quad["nodes"][count] = feedthrough + (
            impedance * count * UNIT * gains[count] * model.switching_ratio(LO, lag) * lo)
    lag = lags[13] + load_lag * 13 + tail_n_lag
    quad["negative_node_13"] = feedthrough - impedance * 13 * UNIT * gains[13] * model.switching_ratio(LO, lag) * lo
    lag = lags[9] + load_lag * 9
    quad["q_node_9"] = feedthrough + impedance * 9 * UNIT * gains[9] * model.switching_ratio(LO, lag + skew) * lo_q
    lag = lags[9] + load_lag * 18
    quad["both_node_9"] = feedthrough + impedance * 9 * UNIT * gains[9] * (1 + 9 * load_gain) * (
        model.switching_ratio(LO, lag) * lo + model.switching_ratio(LO, lag + skew) * lo_q)
    return quad


# steering

def test_steering_matches_unit_counts():
    weights = np.array([5, 4, 3, 1])
    for code in range(16):
        lines = np.array(model.steering(code)).reshape(8, 3)
        assert np.all(lines.sum(axis=1) == 1)
        counts = [int(weights @ lines[4 * a:4 * a + 4, 0] - weights @ lines[4 * a:4 * a + 4, 1]) for a in (0, 1)]
        assert counts == [model.I_UNITS[code], model.Q_UNITS[code]]
    assert model.Q_UNITS[4] == 13 and model.Q_UNITS[12] == -13 and model.Q_UNITS[1] == 5


# fit

def test_known_lags_and_gains_recovered():
    found = model.fit_quad(synthetic_quad(), UNIT, LOAD, SHAPING)
    for count in QUAD_COUNTS:
        assert found[f"lag_{count}"] == pytest.approx(LAGS[count], abs=0.01e-12)
        assert found[f"gain_{count}"] == pytest.approx(GAINS[count], rel=1e-4)
    assert found["skew"] == pytest.approx(0.0, abs=1e-15)
    assert found["load_lag"] == pytest.approx(0.0, abs=0.002e-12)
    assert found["load_gain"] == pytest.approx(0.0, abs=1e-6)


def test_known_negative_tail_lag_recovered():
    found = model.fit_quad(synthetic_quad(load_lag=0.5e-12, tail_n_lag=0.8e-12), UNIT, LOAD, SHAPING)
    assert found["tail_n_lag"] == pytest.approx(0.8e-12, abs=0.01e-12)
    assert found["lag_13"] == pytest.approx(LAGS[13], abs=0.03e-12)


def test_known_load_lag_and_gain_recovered():
    found = model.fit_quad(synthetic_quad(load_lag=0.6e-12, skew=1e-12, load_gain=-6e-4), UNIT, LOAD, SHAPING)
    assert found["load_lag"] == pytest.approx(0.6e-12, abs=0.005e-12)
    assert found["load_gain"] == pytest.approx(-6e-4, abs=1e-6)
    assert found["skew"] == pytest.approx(1e-12, abs=0.01e-12)
    for count in QUAD_COUNTS:
        assert found[f"lag_{count}"] == pytest.approx(LAGS[count], abs=0.03e-12)


def test_long_lag_solved_on_the_allpass():
    # a first-order all-pass set to 112 ps delays the switching of this lo by only about 89 ps
    lags = {5: 112e-12, 9: 70e-12, 12: 50e-12, 13: 45e-12}
    found = model.fit_quad(synthetic_quad(lags=lags), UNIT, LOAD, SHAPING)
    for count in QUAD_COUNTS:
        assert found[f"lag_{count}"] == pytest.approx(lags[count], abs=0.05e-12)
    shortfall = -np.angle(model.switching_ratio(LO, 112e-12) / model.switching_ratio(LO, 0.0)) / OMEGA
    assert shortfall == pytest.approx(89e-12, abs=1e-12)


def test_doubled_unit_current_halves_the_gains():
    found = model.fit_quad(synthetic_quad(), 2 * UNIT, LOAD, SHAPING)
    assert found["gain_9"] == pytest.approx(GAINS[9] / 2, rel=1e-4)


def test_skew_and_feedthrough_recovered():
    coupling = 20e-6 + 1j * OMEGA * 300e-18
    found = model.fit_quad(synthetic_quad(skew=3e-12, feed=coupling), UNIT, LOAD, SHAPING)
    assert found["skew"] == pytest.approx(3e-12, abs=0.01e-12)
    for count in QUAD_COUNTS:
        assert found[f"lag_{count}"] == pytest.approx(LAGS[count], abs=0.01e-12)
        assert found[f"gain_{count}"] == pytest.approx(GAINS[count], rel=1e-4)
    assert found["feed_g"] == pytest.approx(20e-6, rel=1e-6)
    assert found["feed_c"] == pytest.approx(300e-18, rel=1e-6)


def test_lead_fails():
    lags = {**LAGS, 5: -10e-12}
    with pytest.raises(SystemExit):
        model.fit_quad(synthetic_quad(lags=lags), UNIT, LOAD, SHAPING)


def test_static_shaping_kept_when_every_lag_is_long():
    shaping, found = model.switching_shaping(synthetic_quad(), UNIT, LOAD, SHAPING)
    assert shaping == SHAPING
    assert found["lag_5"] == pytest.approx(LAGS[5], abs=0.01e-12)


def test_shaping_taken_down_until_the_fewest_units_lag():
    # 30 fF more in the static reading than the switching node carries leads the 5-unit slice
    with pytest.raises(SystemExit):
        model.fit_quad(synthetic_quad(), UNIT, LOAD, SHAPING + 30e-15)
    shaping, found = model.switching_shaping(synthetic_quad(), UNIT, LOAD, SHAPING + 30e-15)
    assert SHAPING < shaping < SHAPING + 30e-15
    assert found["lag_5"] == pytest.approx(model.LEAST_LAG, abs=0.05e-12)
    assert found["lag_13"] - found["lag_5"] == pytest.approx(LAGS[13] - LAGS[5], abs=0.3e-12)


def test_shaping_keeps_the_shortest_composite_lag():
    # a load lag of -0.2 ps a unit shortens every lag by up to 5.2 ps when all 26 units are carried
    quad = synthetic_quad(load_lag=-0.2e-12)
    shaping, found = model.switching_shaping(quad, UNIT, LOAD, SHAPING + 30e-15)
    assert found["load_lag"] == pytest.approx(-0.2e-12, abs=0.02e-12)
    shortest = found["lag_5"] + 26 * found["load_lag"]
    assert shortest == pytest.approx(model.LEAST_LAG, abs=0.1e-12)


def test_shaping_beyond_the_floor_fails():
    with pytest.raises(SystemExit):
        model.switching_shaping(synthetic_quad(), UNIT, LOAD, 2 * SHAPING)


def test_missing_block_result_fails(tmp_path):
    folders = {name: tmp_path / name for name in ("quad", "output")}
    for folder in folders.values():
        folder.mkdir()
    with pytest.raises(SystemExit):
        model.fit(folders)


def test_garbled_output_result_fails(tmp_path):
    (tmp_path / "output_dc.dat").write_text("i-sweep v(outp) v(op) v(on)\n0 1.8 0.7\n")
    (tmp_path / "output_ac_empty.dat").write_text("frequency outp_re outp_im op_re op_im\n1e6 -850 0 -640 0\n")
    with pytest.raises(SystemExit):
        model.fit_output(tmp_path)


def follower_slice(resistance, slope, level):
    """Output and node phasors of a slice whose follower has this resistance and slope at this level."""
    next_stage = 1 / (1 / 2e3 + 1j * OMEGA * 1e-12)
    return 0.2 * slope * next_stage / (next_stage + resistance), 0.2, level


def test_follower_known_resistance_and_slope():
    # a follower of open-circuit slope 0.8 behind 150 ohm into 2 kohm and 1 pf, 170 ohm 50 mv lower
    loaded = [-0.5, 0.7, 0.02]
    open_circuit = np.array(loaded) * (2e3 + 150.0) / 2e3
    level = 1.65
    found = model.fit_follower({"loaded": loaded}, [follower_slice(150.0, 0.8, level),
                                                    follower_slice(170.0, 0.79, level - 0.05)], LO)
    assert found["follow_r"] == pytest.approx(150.0, rel=1e-9)
    assert found["follow_r_level"] == pytest.approx(-400.0, rel=1e-6)
    assert found["follow_level"] == level
    assert found["follow_1"] + 2 * found["follow_2"] * level == pytest.approx(0.8, rel=1e-9)
    assert found["follow_1"] / found["follow_2"] == pytest.approx(open_circuit[1] / open_circuit[2], rel=1e-9)
    at_level = open_circuit[0] + open_circuit[1] * level + open_circuit[2] * level**2
    assert found["follow_0"] + found["follow_1"] * level + found["follow_2"] * level**2 == pytest.approx(at_level, rel=1e-9)


def test_follower_lead_fails():
    with pytest.raises(SystemExit):
        model.fit_follower({"loaded": [-0.5, 0.7, 0.0]}, [(0.7 * np.exp(0.1j), 1.0, 1.65)], LO)


def test_follower_slices_at_one_level_fail():
    with pytest.raises(SystemExit):
        model.fit_follower({"loaded": [-0.5, 0.7, 0.0]}, [follower_slice(150.0, 0.8, 1.65),
                                                          follower_slice(170.0, 0.8, 1.6502)], LO)


# runs cut short

def run_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    model.check_run(folder)


def test_complete_run_passes(tmp_path):
    run_case("complete", tmp_path)


def test_cut_off_waveform_fails(tmp_path):
    with pytest.raises(SystemExit, match="short of the tran"):
        run_case("cut_off", tmp_path)


def test_abort_in_log_fails(tmp_path):
    with pytest.raises(SystemExit, match="Timestep too small"):
        run_case("aborted", tmp_path)


def test_short_dc_sweep_fails(tmp_path):
    with pytest.raises(SystemExit, match="short of the dc"):
        run_case("short_sweep", tmp_path)


def test_missing_table_fails(tmp_path):
    folder = tmp_path / "complete"
    shutil.copytree(CASES / "complete", folder)
    (folder / "wave.dat").unlink()
    with pytest.raises(SystemExit):
        model.check_run(folder)


def test_run_ends_read_from_the_control_section():
    ends = model.run_ends((CASES / "complete" / "run.sp").read_text())
    assert ends == [("wave.dat", "tran", pytest.approx(22e-9)), ("sweep.dat", "dc", pytest.approx(360e-6))]
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2e-08") == pytest.approx(2e-8)
    assert model.spice_number("$&sweep_stop") is None
    with pytest.raises(SystemExit):
        model.run_ends(".control\ndc isp 0 $&sweep_stop 5u\nwrdata a.dat v(a)\n.endc\n")


# comparison

def test_absolute_difference_keeps_a_common_rotation():
    codes = np.arange(16)
    transistors = 0.19 * np.exp(1j * np.radians(22.5 * codes - 48.0))
    errors = np.where(codes % 2, 0.05, -0.05)
    model_phasors = 0.19 * np.exp(1j * np.radians(22.5 * codes - 47.6 + errors))
    found = model.compare(model_phasors, transistors)
    assert np.max(np.abs(found["phase"] - (0.4 + errors))) < 1e-9
    assert np.max(np.abs(found["error"] - errors)) < 1e-9
    assert np.max(np.abs(found["amplitude"])) < 1e-12


# yield arithmetic

def test_unit_sigma_known_spread():
    counts = np.array(model.GROUP_UNITS * 2, dtype=float)
    relative = np.array([0.01, -0.01, 0.02, -0.02, 0.005, -0.005, 0.0, 0.0]) / np.sqrt(counts)
    currents = counts * 20e-6 * (1 + relative)
    mean_shift = np.sum(counts * relative) / np.sum(counts)
    expected = math.sqrt(np.sum(counts * ((1 + relative) / (1 + mean_shift) - 1) ** 2) / 7)
    assert model.unit_sigma(currents) == pytest.approx(expected, rel=1e-9)
    assert model.unit_sigma(counts * 20e-6) == pytest.approx(0.0, abs=1e-12)


def test_group_errors_taken_off_the_gains():
    counts = np.array(model.GROUP_UNITS * 2, dtype=float)
    currents = counts * 20e-6
    currents[1] *= 1.02
    params = {f"gain_{count}": 1.0 for count in QUAD_COUNTS}
    corrected = model.without_group_errors(params, currents)
    mean = np.sum(currents) / 26
    assert corrected["gain_5"] == pytest.approx(mean / 20e-6, rel=1e-12)
    assert corrected["gain_9"] == pytest.approx(9 * mean / (5 * 20e-6 + 4 * 20.4e-6), rel=1e-12)
    assert corrected["gain_13"] < corrected["gain_5"]


def test_draws_known_yield():
    nominal = np.zeros(16)
    by_group = np.zeros((8, 16))
    by_group[0, 3] = 100.0
    # code 3 moves by 100 deg per unit of the 5-unit group's relative current,
    # whose mean has sigma 0.01 / sqrt(5); 2.5 deg is then 1.118 sigma
    share, worst = model.draw_yield(nominal, by_group, np.zeros(16), 0.01, 0.0, seed=3)
    expected = 100 * math.erf(2.5 / (100 * 0.01 / math.sqrt(5)) / math.sqrt(2))
    assert share == pytest.approx(expected, abs=1.5)
    assert worst.shape == (model.DRAWS,)


def test_draws_nominal_and_skew():
    by_group = np.zeros((8, 16))
    assert model.draw_yield(np.full(16, 1.0), by_group, np.zeros(16), 0.01, 0.0, seed=1)[0] == 100.0
    assert model.draw_yield(np.full(16, 3.0), by_group, np.zeros(16), 0.01, 0.0, seed=1)[0] == 0.0
    skew = np.zeros(16)
    skew[5] = 1.5e12
    assert model.draw_yield(np.zeros(16), by_group, skew, 0.01, 2e-12, seed=1)[0] == 0.0
    assert model.draw_yield(np.zeros(16), by_group, skew, 0.01, 2e-12, seed=1, limit=3.01)[0] == 100.0


# the compiled model

NOMINAL = {"unit_current": UNIT, "load": LOAD, "shaping": SHAPING, "follow_0": -0.57, "follow_1": 0.8,
           "follow_2": 0.0, "follow_r": 150.0, "switch_width": model.SWITCH_WIDTH,
           "load_lag": 0.0, **{f"lag_{count}": 20e-12 for count in QUAD_COUNTS},
           **{f"gain_{count}": 1.0 for count in QUAD_COUNTS}}


@pytest.fixture(scope="module")
def model_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    slow = dict(NOMINAL, **{f"lag_{count}": 30e-12 for count in QUAD_COUNTS})
    spread = dict(NOMINAL, lag_5=10e-12, lag_9=20e-12, lag_12=26e-12, lag_13=28e-12)
    carried = dict(NOMINAL, load_lag=1e-12)
    return model.run_model(folder, [NOMINAL, slow, spread, carried], LO, 1.8)


def test_model_codes_with_an_empty_tail(model_runs):
    phasors = np.array(model_runs[0])
    rotation = phase.mean_rotation(np.degrees(np.angle(phasors)))
    for code in (0, 4, 8, 12):
        assert np.isfinite(phasors[code]) and abs(phasors[code]) > 0
        assert phase.wrap(math.degrees(np.angle(phasors[code])) - rotation - 22.5 * code) == pytest.approx(0, abs=0.05)


def test_model_equal_lags_leave_only_the_integer_weights(model_runs):
    errors = model.errors_of(model_runs[0])
    ideal = phase.phase_errors(np.degrees(np.arctan2(model.Q_UNITS, model.I_UNITS)))
    assert np.max(np.abs(errors - ideal)) < 0.02
    assert np.max(np.abs(errors)) == pytest.approx(0.12, abs=0.03)


def test_model_known_lag_shift(model_runs):
    shift = phase.wrap(np.degrees(np.angle(np.array(model_runs[0]) / np.array(model_runs[1]))))
    assert np.all(np.abs(shift - 10e-12 * LO * 360) < 0.02)


def test_model_lag_against_count_moves_the_codes(model_runs):
    errors = model.errors_of(model_runs[2])
    nominal = model.errors_of(model_runs[0])
    # code 0 runs on 13 units alone and code 2 on 9 and 9, so code 0 lags code 2 by 8 ps more
    assert (errors[2] - nominal[2]) - (errors[0] - nominal[0]) == pytest.approx(8e-12 * LO * 360, abs=0.03)


def test_model_load_lag_is_common_to_every_code(model_runs):
    shift = phase.wrap(np.degrees(np.angle(np.array(model_runs[0]) / np.array(model_runs[3]))))
    carried = np.abs(model.I_UNITS) + np.abs(model.Q_UNITS)
    assert np.all(np.abs(shift - 1e-12 * carried * LO * 360) < 0.02)
