import numpy as np

CODES = 16
STEP_DEG = 360.0 / CODES
DECISION_DEG = STEP_DEG / 2
WEAK_FRACTION = 0.25


def wrap(deg):
    """Wrap degrees into (-180, 180]."""
    wrapped = 180.0 - np.mod(180.0 - np.asarray(deg, dtype=float), 360.0)
    return float(wrapped) if wrapped.ndim == 0 else wrapped


def _finite(values, name, length):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or (length and array.size != length):
        raise ValueError(f"{name}: expected {length or 'some'} values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: entries {np.flatnonzero(~np.isfinite(array)).tolist()} are not finite")
    return array


def _per_code(values, name):
    return _finite(values, name, CODES)


def window(t, v, start, stop):
    """The samples inside [start, stop], with both ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def fundamental(t, v, f, start, stop):
    """Phasor of v at f over [start, stop] against t = 0, so A cos(2 pi f t + phi) gives A exp(j phi).

    The samples are taken as piecewise linear, as ngspice interpolates them,
    and each segment is integrated exactly.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not in order")
    if not (f > 0 and stop > start):
        raise ValueError(f"bad frequency {f} or window [{start}, {stop}]")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window [{start}, {stop}] is outside the data [{t[0]}, {t[-1]}]")

    periods = (stop - start) * f
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"window holds {periods:.6f} periods, not a whole number")

    times, values = window(t, v, start, stop)

    # ngspice can repeat a time point at a breakpoint
    step = np.diff(times)
    keep = step > 0
    step = step[keep]
    t0 = times[:-1][keep]
    v0 = values[:-1][keep]
    v1 = values[1:][keep]

    # exact integral of (v0 + slope (t - t0)) exp(-j w t) over each segment
    omega = 2 * np.pi * f
    slope = (v1 - v0) / step
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * (t0 + step))
    de = -2j * np.sin(omega * step / 2) * np.exp(-1j * omega * (t0 + step / 2))
    integral = np.sum(1j / omega * (v1 * e1 - v0 * e0) + slope / omega**2 * de)
    return complex(2 * integral / (stop - start))


def mean_rotation(phases):
    """Angle in degrees of the sum over codes of exp(j (phi_k - k x 22.5 deg))."""
    phases = _per_code(phases, "phases")
    ideal = np.arange(CODES) * STEP_DEG
    total = np.sum(np.exp(1j * np.radians(phases - ideal)))
    if abs(total) < 1e-9 * CODES:
        raise ValueError("phases have no mean rotation")
    # round off float dust so that an exact half turn reads 180, not -180
    return wrap(round(float(np.degrees(np.angle(total))), 9))


def phase_errors(phases):
    """Per-code error in degrees after the mean rotation is removed."""
    phases = _per_code(phases, "phases")
    ideal = np.arange(CODES) * STEP_DEG
    return wrap(phases - ideal - mean_rotation(phases))


def codes_correct(errors):
    return int(np.sum(np.abs(_per_code(errors, "errors")) < DECISION_DEG))


def max_error(errors):
    return float(np.max(np.abs(_per_code(errors, "errors"))))


def check_amplitudes(amplitudes):
    amplitudes = _per_code(amplitudes, "amplitudes")
    floor = WEAK_FRACTION * np.median(amplitudes)
    weak = np.flatnonzero(~(amplitudes > floor))
    if weak.size or not floor > 0:
        raise ValueError(f"codes {weak.tolist()} are under a quarter of the median amplitude")
    return amplitudes


def amplitude_spread_db(amplitudes):
    amplitudes = check_amplitudes(amplitudes)
    return float(20 * np.log10(np.max(amplitudes) / np.min(amplitudes)))


def settling(early, final):
    """Phase change in degrees between an early window and the final one, per symbol."""
    early = _finite(early, "early phases", None)
    return wrap(early - _finite(final, "final phases", early.size))


def settling_error(early, final):
    return float(np.max(np.abs(settling(early, final))))


def summary(phases, amplitudes):
    amplitudes = check_amplitudes(amplitudes)
    errors = phase_errors(phases)
    return {
        "phases": _per_code(phases, "phases"),
        "amplitudes": amplitudes,
        "rotation": mean_rotation(phases),
        "errors": errors,
        "codes_correct": codes_correct(errors),
        "max_error": max_error(errors),
        "spread_db": amplitude_spread_db(amplitudes),
    }


def sweep_figures(final, early):
    """Figures of a symbol sweep from the final and early phasors of codes 0..15."""
    final = np.asarray(final, dtype=complex)
    early = np.asarray(early, dtype=complex)
    phases = np.degrees(np.angle(final))
    result = summary(phases, np.abs(final))
    result["settling"] = settling(np.degrees(np.angle(early)), phases)
    result["max_settling"] = settling_error(np.degrees(np.angle(early)), phases)
    return result
