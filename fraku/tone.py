import numpy as np
from scipy.interpolate import CubicSpline

from .constants import CENTER_HZ, SAMPLES_PER_CYCLE, TONE_CYCLES
from .errors import MeasurementError

MIN_POINTS_PER_CYCLE = 8


def _clean_time(time, values, source):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"{source}: time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{source}: record holds a non-finite number")
    steps = np.diff(time)
    if np.any(steps < 0):
        index = int(np.argmax(steps < 0)) + 1
        raise MeasurementError(f"{source}: time goes back at point {index + 1} ({time[index]:.9g} s)")

    # ngspice can print two points closer than its nine digits resolve, so keep
    # the later of a repeated time rather than fail the spline
    keep = np.append(steps > 0, True)
    return time[keep], values[keep]


def tone_phasor(time, values, frequency=CENTER_HZ, cycles=TONE_CYCLES, source="record"):
    """Complex peak amplitude of one tone over the last whole cycles of a record.

    The record may have any time steps. It is put on a uniform grid of
    SAMPLES_PER_CYCLE points per cycle by a cubic spline, and one DFT bin is taken
    over exactly `cycles` periods, so DC and harmonics fall on nulls. The phase
    is referred to time zero, so A cos(2 pi f t + p) gives A exp(j p).
    """
    time, values = _clean_time(time, values, source)
    window = cycles / frequency
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise MeasurementError(f"{source}: record of {time[-1] - time[0]:.6g} s is shorter than "
                               f"{cycles} cycles at {frequency:.6g} Hz ({window:.6g} s)")

    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    time, values = time[first:], values[first:]
    inside = np.count_nonzero(time >= start)
    if inside < MIN_POINTS_PER_CYCLE * cycles:
        raise MeasurementError(f"{source}: {inside} points in {cycles} cycles, too coarse for the tone "
                               f"(at least {MIN_POINTS_PER_CYCLE} a cycle are needed)")

    count = cycles * SAMPLES_PER_CYCLE
    grid = start + np.arange(count) * (window / count)
    samples = CubicSpline(time, values)(grid)
    return complex(2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid)))


def tone_start(time, emf, source="record"):
    """First time at which a source EMF leaves its starting value by 1% of its swing."""
    emf = np.asarray(emf, dtype=float)
    started = np.abs(emf - emf[0]) > 0.01 * np.ptp(emf)
    if not started.any():
        raise MeasurementError(f"{source}: the source holds no tone")
    return float(np.asarray(time, dtype=float)[np.argmax(started)])


def tone_amplitude(time, values, frequency=CENTER_HZ, cycles=TONE_CYCLES, source="record"):
    return abs(tone_phasor(time, values, frequency, cycles, source))


def transducer_gain_db(time, output, emf, frequency=CENTER_HZ, cycles=TONE_CYCLES, source="record"):
    """20 log10(2 |Vout| / |Vemf|): gain into a load equal to the source resistance."""
    out = tone_amplitude(time, output, frequency, cycles, source)
    drive = tone_amplitude(time, emf, frequency, cycles, source)
    if drive == 0:
        raise MeasurementError(f"{source}: source EMF holds no tone at {frequency:.6g} Hz")
    if out == 0:
        raise MeasurementError(f"{source}: output holds no tone at {frequency:.6g} Hz")
    return 20.0 * np.log10(2.0 * out / drive)
