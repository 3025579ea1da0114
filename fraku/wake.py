import numpy as np

from .errors import MeasurementError

SETTLE_TOLERANCE = 0.01  # wake-up ends when Ic1 stays within 1% of its final value


def _check(time, values, source):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasurementError(f"{source}: time and values must be two equal records of 2 points or more")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{source}: time runs backwards")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{source}: holds a non-finite value")
    return time, values


def crossings(time, values, level, source="record"):
    """Times where values cross level upwards and downwards, linearly interpolated."""
    time, values = _check(time, values, source)
    above = values > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = values[index], values[index + 1]
        t = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
        (rising if v1 > v0 else falling).append(t)
    return rising, falling


def pulse_edges(time, control, level, source="record"):
    """Assertion and release times of the one high pulse in a control record."""
    rising, falling = crossings(time, control, level, source)
    if len(rising) != 1 or len(falling) != 1 or falling[0] <= rising[0]:
        raise MeasurementError(f"{source}: expected one high pulse, found {len(rising)} rising "
                               f"and {len(falling)} falling edges")
    return rising[0], falling[0]


def window(time, values, start, stop, source="record"):
    """Points of a record between start and stop, with both ends interpolated in."""
    time, values = _check(time, values, source)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{source}: window {start:.4g} to {stop:.4g} s lies outside the record "
                               f"{time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def window_mean(time, values, start, stop, source="record"):
    t, v = window(time, values, start, stop, source)
    return float(np.trapezoid(v, t) / (stop - start))


def window_max(time, values, start, stop, source="record"):
    return float(np.max(window(time, values, start, stop, source)[1]))


def settle_time(time, values, start, final, tolerance=SETTLE_TOLERANCE, source="record"):
    """Time from start until values stay within tolerance of final."""
    time, values = _check(time, values, source)
    if final == 0:
        raise MeasurementError(f"{source}: the final value is zero, no relative band can be set")
    outside = (time >= start) & (np.abs(values - final) > tolerance * abs(final))
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == time.size - 1:
        raise MeasurementError(f"{source}: never settles within {tolerance:.0%} of {final:.4g}")

    # crossing into the band between the last point outside and the next one
    edge = final + np.sign(values[last] - final) * tolerance * abs(final)
    v0, v1 = values[last], values[last + 1]
    crossing = time[last] + (edge - v0) / (v1 - v0) * (time[last + 1] - time[last])
    return float(crossing - start)
