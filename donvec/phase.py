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


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("time or value holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise ValueError("time points are not in order")
    return t, v


def _segment_integrals(t0, length, v0, v1, omega):
    """Exact integral of (v0 + slope (t - t0)) exp(-j w t) over [t0, t0 + length], length > 0."""
    slope = (v1 - v0) / length
    e0 = np.exp(-1j * omega * t0)
    e1 = np.exp(-1j * omega * (t0 + length))
    de = -2j * np.sin(omega * length / 2) * np.exp(-1j * omega * (t0 + length / 2))
    return 1j / omega * (v1 * e1 - v0 * e0) + slope / omega**2 * de


def fundamental(t, v, f, start, stop):
    """Phasor of v at f over [start, stop] against t = 0, so A cos(2 pi f t + phi) gives A exp(j phi).

    The samples are taken as piecewise linear, as ngspice interpolates them,
    and each segment is integrated exactly.
    """
    t, v = _samples(t, v)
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
    integral = np.sum(_segment_integrals(times[:-1][keep], step[keep], values[:-1][keep], values[1:][keep],
                                         2 * np.pi * f))
    return complex(2 * integral / (stop - start))


def rotation(phases, nominal):
    """Angle in degrees of the sum of exp(j (phase - nominal)) over the symbols."""
    phases = _finite(phases, "phases", None)
    nominal = _finite(nominal, "nominal phases", phases.size)
    total = np.sum(np.exp(1j * np.radians(phases - nominal)))
    if abs(total) < 1e-9 * phases.size:
        raise ValueError("phases have no mean rotation")
    # round off float dust so that an exact half turn reads 180, not -180
    return wrap(round(float(np.degrees(np.angle(total))), 9))


def mean_rotation(phases):
    """Angle in degrees of the sum over codes of exp(j (phi_k - k x 22.5 deg))."""
    return rotation(_per_code(phases, "phases"), np.arange(CODES) * STEP_DEG)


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


def sliding(t, v, f, first, last, step):
    """Phasors over the LO cycles [s, s + 1/f] that start at s = first, first + step, ... last.

    Each window stands for the time at which it starts, so the output of an ideal switch
    that acts at ts is the new one in every window from ts on. Each phasor is the one that
    fundamental gives for its window, taken as a difference of one running integral.
    """
    t, v = _samples(t, v)
    if not (f > 0 and step > 0 and last >= first):
        raise ValueError(f"bad frequency {f} or window starts {first} to {last} by {step}")
    period = 1 / f
    starts = first + step * np.arange(int(np.floor((last - first) / step + 1e-6)) + 1)
    if starts[0] < t[0] or starts[-1] + period > t[-1]:
        raise ValueError(f"windows from {starts[0]} to {starts[-1] + period} are outside the data [{t[0]}, {t[-1]}]")

    omega = 2 * np.pi * f
    length = np.diff(t)
    keep = length > 0
    pieces = np.zeros(length.size, dtype=complex)
    pieces[keep] = _segment_integrals(t[:-1][keep], length[keep], v[:-1][keep], v[1:][keep], omega)
    running = np.concatenate(([0], np.cumsum(pieces)))

    def integral_to(x):
        at = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
        part = x - t[at]
        inside = part > 0
        tail = np.zeros(x.size, dtype=complex)
        tail[inside] = _segment_integrals(t[at][inside], part[inside], v[at][inside],
                                          np.interp(x[inside], t, v), omega)
        return running[at] + tail

    return starts, 2 * (integral_to(starts + period) - integral_to(starts)) / period


def lasting_from(starts, good):
    """First window start from which every later window is good, or None if the last is not."""
    good = np.asarray(good, dtype=bool)
    if good.size == 0 or good.size != len(starts):
        raise ValueError("no windows to judge")
    bad = np.flatnonzero(~good)
    if bad.size == 0:
        return float(starts[0])
    if bad[-1] == good.size - 1:
        return None
    return float(starts[bad[-1] + 1])


def down_after(starts, phasors, reference, edge, db):
    """Time from edge until the windows stay db or more under the reference phasor, or None."""
    if not abs(reference) > 0:
        raise ValueError("the reference phasor is zero")
    good = np.abs(phasors) <= abs(reference) * 10 ** (-db / 20)
    start = lasting_from(starts, good)
    return None if start is None else start - edge


def settled_after(starts, phasors, final, edge, db, deg):
    """Time from edge until the windows stay within db and deg of the final phasor, or None."""
    if not abs(final) > 0:
        raise ValueError("the final phasor is zero")
    ratio = np.asarray(phasors, dtype=complex) / final
    with np.errstate(divide="ignore"):
        level = np.abs(20 * np.log10(np.abs(ratio)))
    good = (level <= db) & (np.abs(wrap(np.degrees(np.angle(ratio)))) <= deg)
    start = lasting_from(starts, good)
    return None if start is None else start - edge
