import numpy as np
import pytest

from donvec import tester

STATES = np.array(tester.STATES, dtype=float)
OFFSET = 0.71


def ideal_component(units, scale=0.01):
    # exact sine weights, so every code lands on k x 22.5 deg
    level = {0: 0.0, 5: np.sin(np.pi / 8), 9: np.sqrt(0.5), 12: np.cos(np.pi / 8), 13: 1.0}
    return scale * 13 * np.sign(units) * level[abs(int(units))]


def readings(components, gain_p=1.1, gain_n=0.9, offset=OFFSET):
    # lo_p high, then lo_n high, with output offset and load mismatch
    components = np.asarray(components, dtype=float)
    return np.column_stack((offset + gain_p * components, offset - gain_n * components))


def ideal_readings(scale=0.01):
    return readings([ideal_component(units, scale) for units in STATES])


def test_components_cancel_offset_and_mismatch():
    values = np.linspace(-1, 1, 9)
    assert tester.components(readings(values)) == pytest.approx(values)


def test_ideal_arrays():
    phases, amplitudes = tester.code_phases(ideal_readings(), ideal_readings())
    assert phases == pytest.approx(ideal_phases(), abs=1e-9)
    assert phases[9] == pytest.approx(-157.5)
    assert amplitudes == pytest.approx(np.full(16, 0.13))

    result = tester.phases(ideal_readings(), ideal_readings())
    assert result["codes_correct"] == 16
    assert result["rotation"] == pytest.approx(0.0, abs=1e-9)
    assert result["max_error"] == pytest.approx(0.0, abs=1e-9)
    assert result["spread_db"] == pytest.approx(0.0, abs=1e-9)


def ideal_phases():
    ideal = np.arange(16) * 22.5
    return np.where(ideal > 180, ideal - 360, ideal)


@pytest.mark.parametrize("i_scale, q_scale", [(0.02, 0.01), (0.01, 0.02)])
def test_unequal_arrays(i_scale, q_scale):
    phases, amplitudes = tester.code_phases(ideal_readings(i_scale), ideal_readings(q_scale))
    expected = np.degrees(np.arctan(q_scale / i_scale * np.tan(np.pi / 8)))
    assert phases[1] == pytest.approx(expected)
    assert amplitudes[0] == pytest.approx(13 * i_scale)
    assert amplitudes[4] == pytest.approx(13 * q_scale)


def test_unit_weights():
    # integer units leave +-0.12 deg on the odd codes
    i_readings = readings(STATES * 0.01)
    q_readings = readings(STATES * 0.01)
    result = tester.phases(i_readings, q_readings)
    assert result["phases"][1] == pytest.approx(np.degrees(np.arctan2(5, 12)))
    assert result["phases"][9] == pytest.approx(np.degrees(np.arctan2(-5, -12)))
    assert result["errors"][9] == pytest.approx(0.1199, abs=1e-4)
    assert result["max_error"] == pytest.approx(0.1199, abs=1e-4)


def test_code_eight_reads_180():
    q_components = [ideal_component(units) for units in STATES]
    q_readings = readings(q_components, offset=0.0)
    q_readings[4] = [-0.0, 0.0]
    assert tester.components(q_readings)[4] == 0.0
    assert np.signbit(tester.components(q_readings)[4])
    phases, _ = tester.code_phases(ideal_readings(), q_readings)
    assert phases[8] == 180.0


def test_swapped_lo_polarity_rotates_half_turn():
    result = tester.phases(ideal_readings()[:, ::-1], ideal_readings()[:, ::-1])
    assert result["rotation"] == 180.0
    assert result["codes_correct"] == 16


def test_swapped_q_sign_is_caught():
    # a mirrored constellation turns the wrong way and has no mean rotation
    q_readings = ideal_readings()[:, ::-1]
    phases, _ = tester.code_phases(ideal_readings(), q_readings)
    assert phases[4] == pytest.approx(-90.0)
    with pytest.raises(ValueError, match="rotation"):
        tester.phases(ideal_readings(), q_readings)


def test_code_with_no_output_fails():
    # codes 0 and 8 use the Q array's zero state and the I array's +-13
    dead_i = ideal_readings()
    dead_i[[0, 8]] = OFFSET
    with pytest.raises(ValueError, match=r"codes \[0, 8\]"):
        tester.code_phases(dead_i, ideal_readings())


def test_all_zero_fails():
    with pytest.raises(ValueError):
        tester.phases(np.zeros((9, 2)), np.zeros((9, 2)))


def test_weak_code_fails():
    i_readings = readings([ideal_component(units) * (0.2 if units == 13 else 1) for units in STATES])
    with pytest.raises(ValueError, match="quarter"):
        tester.phases(i_readings, ideal_readings())


@pytest.mark.parametrize("garble", [
    lambda r: r[:8],
    lambda r: r[:, :1],
    lambda r: r.ravel(),
    lambda r: np.where(np.arange(9)[:, None] == 3, np.nan, r),
    lambda r: [],
])
def test_missing_or_garbled_readings_fail(garble):
    with pytest.raises(ValueError):
        tester.phases(garble(ideal_readings()), ideal_readings())
    with pytest.raises(ValueError):
        tester.phases(ideal_readings(), garble(ideal_readings()))


def test_readings_by_units():
    by_units = dict(zip(STATES, ideal_readings()))
    reversed_units = dict(zip(STATES[::-1], ideal_readings()[::-1]))
    result = tester.phases(by_units, reversed_units)
    assert result["phases"] == pytest.approx(ideal_phases(), abs=1e-9)
    del by_units[-5.0]
    with pytest.raises(ValueError, match="states"):
        tester.phases(by_units, reversed_units)
