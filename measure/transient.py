"""Transient measures."""

import numpy as np

from measure import MeasureError, NotSettled

MIN_WINDOW_POINTS = 10
FINAL_FRACTION = 0.02


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points, waveform has {v.size}")
    if t.size < 2:
        raise MeasureError(f"waveform needs at least 2 points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def _check_window(t, t0, t1):
    # Clip ends that miss the run by rounding only, because ngspice's last time
    # point can fall a few ulps short of the requested stop time.
    slack = 1e-9 * (t[-1] - t[0])
    if t[0] - slack <= t0 < t[0]:
        t0 = t[0]
    if t[-1] < t1 <= t[-1] + slack:
        t1 = t[-1]
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is empty or outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    return t0, t1


def _window(t, v, t0, t1):
    """Samples inside [t0, t1] with interpolated end points."""
    t0, t1 = _check_window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return times, values


def crossings(t, v, level, edge):
    """Interpolated times where v crosses level on a 'rise' or 'fall' edge."""
    t, v = _waveform(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")

    above = v >= level
    if edge == "rise":
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - v[starts]) / (v[starts + 1] - v[starts])
    return t[starts] + fraction * (t[starts + 1] - t[starts])


def value_at(t, v, t0):
    """Linearly interpolated value of v at t0."""
    t, v = _waveform(t, v)
    slack = 1e-9 * (t[-1] - t[0])
    if not t[0] - slack <= t0 <= t[-1] + slack:
        raise MeasureError(f"{t0:.6g} s is outside the run ({t[0]:.6g} to {t[-1]:.6g} s)")
    return float(np.interp(t0, t, v))


def average(t, v, t0, t1):
    """Trapezoidal mean of v over [t0, t1]."""
    t, v = _waveform(t, v)
    times, values = _window(t, v, t0, t1)
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def minimum(t, v, t0, t1):
    """Smallest value of v over [t0, t1]."""
    t, v = _waveform(t, v)
    return float(np.min(_window(t, v, t0, t1)[1]))


def maximum(t, v, t0, t1):
    """Largest value of v over [t0, t1]."""
    t, v = _waveform(t, v)
    return float(np.max(_window(t, v, t0, t1)[1]))


def integral(t, v, t0, t1):
    """Trapezoidal integral of v over [t0, t1]."""
    t, v = _waveform(t, v)
    times, values = _window(t, v, t0, t1)
    return float(np.trapezoid(values, times))


def excursion(t, v, t0, t1, reference):
    """Deviation of v from reference with the larger magnitude over [t0, t1], sign kept."""
    high = maximum(t, v, t0, t1) - reference
    low = minimum(t, v, t0, t1) - reference
    return high if abs(high) >= abs(low) else low


def overshoot(t, v, start, stop, final_window, expected, expected_band):
    """Peak of v over [start, stop] above the higher of v at start and its final value, never negative.

    The final value is the mean of v over the last final_window before stop. A start from above its final value
    is read from its own level, so it counts any rise and reads zero when it falls cleanly. NotSettled is raised
    unless the final value lies within expected_band of expected.
    """
    t, v = _waveform(t, v)
    start, stop = _check_window(t, start, stop)
    final = average(t, v, max(start, stop - final_window), stop)
    if abs(final - expected) > expected_band:
        raise NotSettled(f"final value {final:.6g} is not within {expected_band:.3g} of the expected {expected:.6g}")
    reference = max(value_at(t, v, start), final)
    return max(maximum(t, v, start, stop) - reference, 0.0)


def settling_time(t, v, start, stop, band, expected, expected_band):
    """Time from start after which v stays within band of its final value until stop.

    The final value is the mean of v over the last 2% of the window. NotSettled
    is raised unless it lies within expected_band of expected, and also when v
    is outside the band at stop or the window holds too few samples.
    """
    t, v = _waveform(t, v)
    start, stop = _check_window(t, start, stop)
    if band <= 0 or expected_band <= 0:
        raise MeasureError("band and expected_band must be positive")
    samples = np.count_nonzero((t >= start) & (t <= stop))
    if samples < MIN_WINDOW_POINTS:
        raise NotSettled(f"window {start:.6g} to {stop:.6g} s holds {samples} samples, fewer than {MIN_WINDOW_POINTS}")

    # Check the final value against the expected one
    final = average(t, v, stop - FINAL_FRACTION * (stop - start), stop)
    if abs(final - expected) > expected_band:
        raise NotSettled(f"final value {final:.6g} is not within {expected_band:.3g} of the expected {expected:.6g}")
    times, values = _window(t, v, start, stop)
    error = values - final
    if abs(error[-1]) > band:
        raise NotSettled(f"waveform is {error[-1]:.3g} from its final value at {stop:.6g} s, outside the band of {band:.3g}")

    # Find the last entry into the band
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    boundary = band if error[last] > 0 else -band
    fraction = (boundary - error[last]) / (error[last + 1] - error[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - start)
