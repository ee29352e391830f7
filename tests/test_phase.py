import numpy as np
import pytest

from donvec import phase

LO = 250e6
PERIOD = 1 / LO
CODE_I = np.array([13, 12, 9, 5, 0, -5, -9, -12, -13, -12, -9, -5, 0, 5, 9, 12])
CODE_Q = np.roll(CODE_I, 4)


def uneven_times(stop, count, seed=1):
    # ngspice-like time points: random steps, sorted, with both ends
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def square(t, delay, edge=50e-12):
    """Square wave of +-1 with linear edges, high while cos(2 pi f (t - delay)) > 0."""
    offset = np.mod(t - delay + PERIOD / 2, PERIOD) - PERIOD / 2
    return np.clip((PERIOD / 4 - np.abs(offset)) / (edge / 2), -1, 1)


def square_corners(stop, delay, edge=50e-12):
    count = int(stop / PERIOD) + 2
    centres = delay + PERIOD * (np.arange(-1, count)[:, None] + np.array([-0.25, 0.25]))
    corners = (centres[..., None] + np.array([-edge / 2, edge / 2])).ravel()
    return corners[(corners > 0) & (corners < stop)]


def sine_record(amplitude, phi_deg, stop=40e-9):
    t = uneven_times(stop, 4000)
    v = (0.05 + amplitude * np.cos(2 * np.pi * LO * t + np.radians(phi_deg))
         + 0.1 * np.cos(6 * np.pi * LO * t + 0.3))
    return t, v


@pytest.mark.parametrize("deg, wrapped", [
    (0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-179.9, -179.9),
])
def test_wrap(deg, wrapped):
    assert phase.wrap(deg) == pytest.approx(wrapped)


def test_fundamental_known_sine():
    t, v = sine_record(0.3, 40.0)
    phasor = phase.fundamental(t, v, LO, 10e-9, 10e-9 + 4 * PERIOD)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(40.0, abs=0.05)


def test_fundamental_uses_absolute_time():
    # 10 ns and 16 ns are 2.5 and 4 LO periods from t = 0
    t, v = sine_record(0.3, -120.0)
    early = phase.fundamental(t, v, LO, 10e-9, 10e-9 + 4 * PERIOD)
    late = phase.fundamental(t, v, LO, 16e-9, 16e-9 + 5 * PERIOD)
    assert abs(early - late) < 1e-3 * 0.3
    assert np.degrees(np.angle(late)) == pytest.approx(-120.0, abs=0.05)


def test_fundamental_square_edges():
    # exact corners, so the piecewise-linear integral is exact
    delay, edge = 0.3e-9, 50e-12
    t = np.union1d(uneven_times(30e-9, 300), square_corners(30e-9, delay, edge))
    v = square(t, delay, edge)
    phasor = phase.fundamental(t, v, LO, 10e-9, 26e-9)
    expected = 4 / np.pi * np.sinc(LO * edge) * np.exp(-2j * np.pi * LO * delay)
    assert abs(phasor - expected) < 1e-9


@pytest.mark.parametrize("start, stop", [
    (10e-9, 10e-9 + 3.5 * PERIOD),
    (10e-9, 10e-9 + 4.01 * PERIOD),
    (10e-9 + 4 * PERIOD, 10e-9),
    (30e-9, 30e-9 + 4 * PERIOD),
    (-4e-9, 0.0),
])
def test_fundamental_rejects_window(start, stop):
    t, v = sine_record(0.3, 0.0, stop=40e-9)
    with pytest.raises(ValueError):
        phase.fundamental(t, v, LO, start, stop)


def test_fundamental_rejects_garbled_record():
    t, v = sine_record(0.3, 0.0)
    window = (10e-9, 10e-9 + 4 * PERIOD)
    with pytest.raises(ValueError):
        phase.fundamental(t[:-1], v, LO, *window)
    with pytest.raises(ValueError):
        phase.fundamental(t[::-1], v, LO, *window)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(ValueError):
        phase.fundamental(t, bad, LO, *window)


def test_rotation_direction():
    # lo_q leads lo_i by 90 deg, so I x sq(lo_i) + Q x sq(lo_q) is cos(wt + theta)
    stop = 30e-9
    t = np.union1d(uneven_times(stop, 3000),
                   np.union1d(square_corners(stop, 0.0), square_corners(stop, -PERIOD / 4)))
    lo_i = square(t, 0.0)
    lo_q = square(t, -PERIOD / 4)
    phasors = np.array([phase.fundamental(t, i * lo_i + q * lo_q, LO, 10e-9, 26e-9)
                        for i, q in zip(CODE_I, CODE_Q)])
    phases = np.degrees(np.angle(phasors))
    assert phases[1] == pytest.approx(np.degrees(np.arctan2(5, 12)), abs=1e-6)
    assert phases[4] == pytest.approx(90.0, abs=1e-6)

    result = phase.summary(phases, np.abs(phasors))
    assert result["codes_correct"] == 16
    assert result["rotation"] == pytest.approx(0.0, abs=1e-6)
    assert result["max_error"] == pytest.approx(0.1199, abs=1e-3)
    assert result["spread_db"] == pytest.approx(20 * np.log10(13 / np.hypot(9, 9)), abs=1e-6)


@pytest.mark.parametrize("rotation", [0.0, 180.0, 179.9, -179.9, 37.0])
def test_mean_rotation(rotation):
    wobble = np.where(np.arange(16) % 2, 1.0, -1.0)
    phases = phase.wrap(np.arange(16) * 22.5 + rotation + wobble)
    assert phase.mean_rotation(phases) == pytest.approx(rotation, abs=1e-9)
    assert phase.phase_errors(phases) == pytest.approx(wobble, abs=1e-9)


def test_code_nine_wraps():
    phases = phase.wrap(np.arange(16) * 22.5)
    assert phases[9] == -157.5
    errors = phase.phase_errors(phases)
    assert errors[9] == pytest.approx(0.0, abs=1e-9)
    assert phase.codes_correct(errors) == 16


def test_codes_correct_boundary():
    errors = np.zeros(16)
    errors[3], errors[11] = 11.2, -11.3
    assert phase.codes_correct(errors) == 15


@pytest.mark.parametrize("first, second", [(3.0, -5.0), (-5.0, 3.0), (5.0, -3.0)])
def test_worst_is_picked_in_either_order(first, second):
    errors = np.zeros(16)
    errors[2], errors[9] = first, second
    assert phase.max_error(errors) == 5.0

    early = np.zeros(16)
    early[2], early[9] = first, second
    assert phase.settling_error(early, np.zeros(16)) == 5.0
    assert phase.settling_error(np.full(16, 179.0), np.full(16, -179.0)) == pytest.approx(2.0)

    amplitudes = np.ones(16)
    amplitudes[2], amplitudes[9] = 1 + first / 10, 1 + second / 10
    expected = 20 * np.log10(max(amplitudes) / min(amplitudes))
    assert phase.amplitude_spread_db(amplitudes) == pytest.approx(expected)


def test_weak_code_fails():
    amplitudes = np.ones(16)
    amplitudes[5] = 0.3
    assert phase.amplitude_spread_db(amplitudes) == pytest.approx(20 * np.log10(1 / 0.3))
    amplitudes[5] = 0.2
    with pytest.raises(ValueError):
        phase.amplitude_spread_db(amplitudes)
    with pytest.raises(ValueError):
        phase.amplitude_spread_db(np.zeros(16))


@pytest.mark.parametrize("phases", [
    np.arange(15) * 22.5,
    np.arange(17) * 22.5,
    np.where(np.arange(16) == 6, np.nan, np.arange(16) * 22.5),
    np.arange(32.0).reshape(2, 16),
    [],
])
def test_missing_or_garbled_codes_fail(phases):
    with pytest.raises(ValueError):
        phase.phase_errors(phases)
    with pytest.raises(ValueError):
        phase.summary(phases, np.ones(16))


def test_sweep_figures():
    final = 0.2 * np.exp(1j * np.radians(np.arange(16) * 22.5 + 30.0))
    early = final * np.exp(1j * np.radians(np.where(np.arange(16) == 3, -4.0, 0.0)))
    early[12] *= np.exp(1j * np.radians(2.5))
    result = phase.sweep_figures(final, early)
    assert result["rotation"] == pytest.approx(30.0)
    assert result["codes_correct"] == 16
    assert result["settling"][3] == pytest.approx(-4.0)
    assert result["settling"][12] == pytest.approx(2.5)
    assert result["max_settling"] == pytest.approx(4.0)
    assert result["spread_db"] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        phase.sweep_figures(final[:15], early[:15])


def test_sliding_known_sine():
    # window starts off the LO grid read the same phasor, against t = 0
    t, v = sine_record(0.3, -70.0)
    starts, phasors = phase.sliding(t, v, LO, 10.013e-9, 30.013e-9, 0.37e-9)
    assert starts.size == 55
    assert starts[-1] == pytest.approx(10.013e-9 + 54 * 0.37e-9)
    assert np.abs(phasors) == pytest.approx(np.full(55, 0.3), rel=1e-3)
    assert np.degrees(np.angle(phasors)) == pytest.approx(np.full(55, -70.0), abs=0.05)


def test_sliding_matches_fundamental_with_repeated_points():
    t, v = sine_record(0.2, 25.0)
    t = np.sort(np.concatenate((t, t[::97])))
    v = 0.05 + 0.2 * np.cos(2 * np.pi * LO * t + 0.4) + np.where(t > 17.3e-9, 0.1, 0.0)
    starts, phasors = phase.sliding(t, v, LO, 12e-9, 22e-9, 0.25e-9)
    direct = [phase.fundamental(t, v, LO, start, start + PERIOD) for start in starts]
    assert np.max(np.abs(phasors - direct)) < 1e-9


def test_sliding_step_reads_at_its_start():
    # a tone switched on at 13 ns: windows from 13 ns on hold all of it, earlier ones less
    t = np.union1d(uneven_times(30e-9, 6000), [13e-9, 13e-9 + 1e-15])
    v = np.where(t > 13e-9, np.cos(2 * np.pi * LO * t), 0.0)
    starts, phasors = phase.sliding(t, v, LO, 10e-9, 20e-9, 0.5e-9)
    full = np.abs(phasors[starts >= 13e-9 - 1e-15])
    assert full == pytest.approx(np.ones(full.size), abs=1e-3)
    # three quarters of a cycle: 0.75 and the part of the double-frequency term that is left
    assert phasors[np.isclose(starts, 12e-9, rtol=0, atol=1e-15)][0] == pytest.approx(0.75 + 0.5j / np.pi, abs=1e-3)
    assert np.all(np.abs(phasors[starts <= 13e-9 - PERIOD + 1e-15]) < 1e-3)


@pytest.mark.parametrize("first, last", [(-1e-9, 10e-9), (10e-9, 36.5e-9), (10e-9, 9e-9)])
def test_sliding_rejects_windows_outside(first, last):
    t, v = sine_record(0.3, 0.0)
    with pytest.raises(ValueError):
        phase.sliding(t, v, LO, first, last, 0.1e-9)


@pytest.mark.parametrize("good, expected", [
    ([False, True, True, True], 1.0),
    ([True, False, True, True], 2.0),
    ([False, True, False, True], 3.0),
    ([True, True, True, True], 0.0),
    ([True, True, True, False], None),
])
def test_lasting_from(good, expected):
    assert phase.lasting_from(np.arange(4.0), good) == expected


def test_lasting_from_needs_windows():
    with pytest.raises(ValueError):
        phase.lasting_from([], [])
    with pytest.raises(ValueError):
        phase.lasting_from([0.0, 1.0], [True])


def test_down_after_40_db():
    starts = np.arange(6.0) + 100
    levels = np.array([1.0, 0.02, 0.009, 0.011, 0.0099, 0.001])
    assert phase.down_after(starts, levels * np.exp(0.3j), 1j, 100.0, 40) == pytest.approx(4.0)
    assert phase.down_after(starts, levels, 1.0, 100.0, 38) == pytest.approx(2.0)
    assert phase.down_after(starts, levels[::-1], 1.0, 100.0, 40) is None
    with pytest.raises(ValueError):
        phase.down_after(starts, levels, 0.0, 100.0, 40)


def test_settled_after_level_and_phase():
    starts = np.arange(5.0)
    final = 0.2 * np.exp(1j * np.radians(-100.0))
    gain_db = np.array([0.0, 0.12, -0.05, 0.0, 0.0])
    turn = np.array([0.0, 0.0, 0.0, -2.1, 1.9])
    phasors = final * 10 ** (gain_db / 20) * np.exp(1j * np.radians(turn))
    assert phase.settled_after(starts, phasors, final, -1.0, 0.1, 2.0) == pytest.approx(5.0)
    assert phase.settled_after(starts, phasors, final, -1.0, 0.1, 2.2) == pytest.approx(3.0)
    assert phase.settled_after(starts, phasors, final, -1.0, 0.15, 2.2) == pytest.approx(1.0)
    across = np.full(5, np.exp(-1j * np.radians(179.5)))
    assert phase.settled_after(starts, across, np.exp(1j * np.radians(179.5)), -1.0, 0.1, 2.0) == pytest.approx(1.0)
    assert phase.settled_after(starts, np.zeros(5), final, 0.0, 0.1, 2.0) is None
    with pytest.raises(ValueError):
        phase.settled_after(starts, phasors, 0.0, 0.0, 0.1, 2.0)
