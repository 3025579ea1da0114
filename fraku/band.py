import numpy as np

from .constants import EDGE_TOLERANCE
from .errors import MeasurementError


def check_axis(freq, source="data"):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size == 0:
        raise MeasurementError(f"{source}: no frequency points")
    if not np.all(np.isfinite(freq)):
        raise MeasurementError(f"{source}: frequency axis holds a non-finite value")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasurementError(f"{source}: frequency {freq[index]:.9g} Hz at point {index + 1} "
                               f"does not increase on {freq[index - 1]:.9g} Hz")
    return freq


def _covers(freq, low, high, source):
    if low >= high:
        raise MeasurementError(f"{source}: band {low:.9g} to {high:.9g} Hz is empty or reversed")
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(f"{source}: data span {freq[0]:.9g} to {freq[-1]:.9g} Hz "
                               f"and do not cover {low:.9g} to {high:.9g} Hz")


def band_samples(freq, values, low, high, source="data"):
    """Frequencies and values inside [low, high], with both edges added by linear interpolation."""
    freq = check_axis(freq, source)
    values = np.asarray(values, dtype=float)
    if values.shape != freq.shape:
        raise MeasurementError(f"{source}: {values.size} values against {freq.size} frequencies")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{source}: a value is not finite")
    _covers(freq, low, high, source)

    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    points = [freq[inside]]
    samples = [values[inside]]
    if not np.any(np.isclose(freq, low, rtol=EDGE_TOLERANCE, atol=0)):
        points.insert(0, [low])
        samples.insert(0, [np.interp(low, freq, values)])
    if not np.any(np.isclose(freq, high, rtol=EDGE_TOLERANCE, atol=0)):
        points.append([high])
        samples.append([np.interp(high, freq, values)])
    return np.concatenate(points), np.concatenate(samples)


def band_max(freq, values, low, high, source="data"):
    return float(np.max(band_samples(freq, values, low, high, source)[1]))


def band_min(freq, values, low, high, source="data"):
    return float(np.min(band_samples(freq, values, low, high, source)[1]))


def value_at(freq, values, frequency, source="data"):
    """Linear interpolation at one frequency, which must lie within the data."""
    freq = check_axis(freq, source)
    values = np.asarray(values, dtype=float)
    if values.shape != freq.shape:
        raise MeasurementError(f"{source}: {values.size} values against {freq.size} frequencies")
    if frequency < freq[0] * (1 - EDGE_TOLERANCE) or frequency > freq[-1] * (1 + EDGE_TOLERANCE):
        raise MeasurementError(f"{source}: {frequency:.9g} Hz lies outside the data "
                               f"({freq[0]:.9g} to {freq[-1]:.9g} Hz)")
    value = float(np.interp(frequency, freq, values))
    if not np.isfinite(value):
        raise MeasurementError(f"{source}: value at {frequency:.9g} Hz is not finite")
    return value
