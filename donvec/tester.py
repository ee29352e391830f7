import numpy as np

from donvec import phase

# steering states of one array in units, in the order the readings are given
STATES = (-13, -12, -9, -5, 0, 5, 9, 12, 13)

# signed units of cos and sin for codes 0..15
I_UNITS = (13, 12, 9, 5, 0, -5, -9, -12, -13, -12, -9, -5, 0, 5, 9, 12)
Q_UNITS = (0, 5, 9, 12, 13, 12, 9, 5, 0, -5, -9, -12, -13, -12, -9, -5)


def _by_state(readings):
    if isinstance(readings, dict):
        if sorted(readings) != sorted(STATES):
            raise ValueError(f"readings cover states {sorted(readings)}, not {list(STATES)}")
        readings = [readings[units] for units in STATES]
    return np.asarray(readings, dtype=float)


def components(readings):
    """Per-state component from DC readings (lo_p high, then lo_n high).

    The readings are rows in the order of STATES or a dict keyed by units.
    Half the difference of the two LO polarities cancels the output offset
    and the load mismatch.
    """
    readings = _by_state(readings)
    if readings.shape != (len(STATES), 2):
        raise ValueError(f"expected readings of shape ({len(STATES)}, 2), got {readings.shape}")
    if not np.all(np.isfinite(readings)):
        raise ValueError("readings hold NaN or inf")
    return (readings[:, 0] - readings[:, 1]) / 2


def code_vectors(i_readings, q_readings):
    """I and Q component of every code, each an array of 16."""
    i_part = components(i_readings)
    q_part = components(q_readings)
    i_vector = np.array([i_part[STATES.index(units)] for units in I_UNITS])
    q_vector = np.array([q_part[STATES.index(units)] for units in Q_UNITS])
    dead = np.flatnonzero((i_vector == 0) & (q_vector == 0))
    if dead.size:
        raise ValueError(f"codes {dead.tolist()} read zero on both arrays")
    return i_vector, q_vector


def code_phases(i_readings, q_readings):
    """Phase in degrees and amplitude of every code."""
    i_vector, q_vector = code_vectors(i_readings, q_readings)
    # wrap so that code 8 with Q = -0.0 reads 180 rather than -180
    phases = phase.wrap(np.degrees(np.arctan2(q_vector, i_vector)))
    return phases, np.hypot(i_vector, q_vector)


def phases(i_readings, q_readings):
    """Phases, errors and the other figures of all codes."""
    code_phase, amplitudes = code_phases(i_readings, q_readings)
    return phase.summary(code_phase, amplitudes)
