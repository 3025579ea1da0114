import numpy as np

from .constants import Z0_OHM
from .errors import MeasurementError
from .tone import tone_phasor

COMPRESSION_DB = 1.0
VCE_LOW_V = 0.4  # the model's lower Vce bound
VCE_HIGH_V = 1.4  # BVCEO minimum
IM3_SLOPE_LOW = 2.5
IM3_SLOPE_HIGH = 3.5

# the two-tone window must hold whole cycles of both tones and both products to this fraction
WHOLE_CYCLE_TOLERANCE = 1e-6


# POWER
def _power_dbm(watts):
    return 10.0 * np.log10(watts / 1e-3)


def _amplitude(peak, what):
    peak = float(peak)
    if not np.isfinite(peak) or peak <= 0:
        raise MeasurementError(f"{what} amplitude of {peak!r} V gives no power")
    return peak


def available_dbm(emf_peak, resistance=Z0_OHM):
    """Power available from a sine EMF of this peak amplitude behind `resistance`, in dBm.

    Pav = Vemf^2 / (8 R), the power into a matched load.
    """
    return _power_dbm(_amplitude(emf_peak, "source EMF") ** 2 / (8.0 * resistance))


def load_dbm(peak, resistance=Z0_OHM):
    """Power of a sine of this peak amplitude across `resistance`, in dBm (V^2 / 2R)."""
    return _power_dbm(_amplitude(peak, "output") ** 2 / (2.0 * resistance))


def tone_dbm(time, values, frequency, window, source="record", emf=False):
    """Power of one tone over the last `window` seconds of a record, in dBm.

    The window must hold whole cycles of the tone. With emf set, `values` is the
    source EMF and the power available from it is given, else the power into the
    50 ohm load.
    """
    cycles = window * frequency
    whole = int(round(cycles))
    if whole < 1 or abs(cycles - whole) > WHOLE_CYCLE_TOLERANCE * whole:
        raise MeasurementError(f"{source}: {window:.6g} s holds {cycles:.6g} cycles of {frequency:.6g} Hz, "
                               "not a whole number")
    peak = abs(tone_phasor(time, values, frequency, whole, source))
    return available_dbm(peak) if emf else load_dbm(peak)


def window_range(time, values, window, source="record"):
    """Lowest and highest sample over the last `window` seconds of a record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError(f"{source}: time and values differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{source}: record holds a non-finite number")
    start = time[-1] - window
    if time[0] > start + 1e-9 * window:
        raise MeasurementError(f"{source}: record of {time[-1] - time[0]:.6g} s is shorter than the "
                               f"{window:.6g} s window")
    inside = values[time >= start]
    return float(inside.min()), float(inside.max())


# SWEEPS
def _sweep(levels, columns, source):
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2:
        raise MeasurementError(f"{source}: a sweep needs at least two levels, got {levels.shape}")
    arrays = []
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != levels.shape:
            raise MeasurementError(f"{source}: {column.shape} values against {levels.shape} levels")
        arrays.append(column)
    if not all(np.all(np.isfinite(array)) for array in [levels, *arrays]):
        raise MeasurementError(f"{source}: sweep holds a non-finite number")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"{source}: levels do not increase: {levels.tolist()}")
    return levels, arrays


def _crossing(levels, values, index, threshold):
    """Level where values cross threshold between points index - 1 and index."""
    before, after = values[index - 1], values[index]
    fraction = (threshold - before) / (after - before)
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def compression_dbm(levels, gains, source="sweep"):
    """Input 1 dB compression point from a rising sweep of (level in dBm, gain in dB).

    The small-signal gain is the gain at the lowest level. The point is interpolated
    linearly between the two levels around G0 - 1 dB, taking the first level whose
    gain is 1 dB or more below G0.
    """
    levels, (gains,) = _sweep(levels, [gains], source)
    target = gains[0] - COMPRESSION_DB
    below = np.flatnonzero(gains <= target)
    if len(below) == 0:
        raise MeasurementError(f"{source}: gain never falls 1 dB below {gains[0]:.4g} dB up to "
                               f"{levels[-1]:.4g} dBm (least {gains.min():.4g} dB)")
    return _crossing(levels, gains, below[0], target)


def window_exit_dbm(levels, minima, maxima, low=VCE_LOW_V, high=VCE_HIGH_V, source="sweep"):
    """Level where a record first leaves the window low to high, or None if it never does.

    minima and maxima are the record's extremes at each level. The level is
    interpolated between the last level inside and the first outside, on the side
    (or the earlier of both sides) that crossed. A record already outside at the
    lowest level raises, because where it left is then unknown.
    """
    levels, (minima, maxima) = _sweep(levels, [minima, maxima], source)
    if np.any(minima > maxima):
        raise MeasurementError(f"{source}: a minimum lies above its maximum")
    outside = (minima < low) | (maxima > high)
    if outside[0]:
        raise MeasurementError(f"{source}: already outside {low:g} to {high:g} V at {levels[0]:.4g} dBm "
                               f"({minima[0]:.4g} to {maxima[0]:.4g} V)")
    if not outside.any():
        return None
    index = int(np.argmax(outside))
    crossings = []
    if minima[index] < low:
        crossings.append(_crossing(levels, minima, index, low))
    if maxima[index] > high:
        crossings.append(_crossing(levels, maxima, index, high))
    return min(crossings)


def vce_limit_dbm(levels, records, low=VCE_LOW_V, high=VCE_HIGH_V, source="sweep"):
    """Lowest level where any of the records leaves low to high, and that record's name.

    records maps a name to (minima, maxima) over the levels. A sweep in which no
    record leaves the window is undecided and raises.
    """
    if not records:
        raise MeasurementError(f"{source}: no Vce records")
    exits = {}
    for name, (minima, maxima) in records.items():
        level = window_exit_dbm(levels, minima, maxima, low, high, f"{source}, {name}")
        if level is not None:
            exits[name] = level
    if not exits:
        raise MeasurementError(f"{source}: no Vce leaves {low:g} to {high:g} V up to {max(levels):.4g} dBm")
    name = min(exits, key=exits.get)
    return exits[name], name


def usable_dbm(compression, vce_limit):
    """Usable input 1 dB compression point: the lower of the two levels."""
    return min(float(compression), float(vce_limit))


# TWO TONES
def intercept_dbm(input_dbm, fundamental_dbm, im3_dbm, source="two-tone"):
    """Input third-order intercept from one two-tone level, in dBm.

    input_dbm is the available power of each tone. The output powers of the two
    fundamentals and of the two IM3 products (lower, upper) are each averaged in dB,
    and IIP3 = Pin + (P_fund - P_IM3) / 2.
    """
    values = np.array([input_dbm, *fundamental_dbm, *im3_dbm], dtype=float)
    if values.shape != (5,) or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{source}: needs one input and two fundamentals and two IM3 powers")
    fundamental = np.mean(values[1:3])
    im3 = np.mean(values[3:5])
    if im3 >= fundamental:
        raise MeasurementError(f"{source}: IM3 at {im3:.4g} dBm is not below the fundamental at "
                               f"{fundamental:.4g} dBm")
    return float(input_dbm + (fundamental - im3) / 2.0)


def im3_slope(input_dbm, im3_dbm, source="two-tone"):
    """dB of IM3 per dB of input between two levels, each IM3 the mean of both products in dB.

    A slope outside 2.5 to 3.5 means the levels are not in the third-order region and
    the intercept is undecided, so it raises.
    """
    inputs = np.asarray(input_dbm, dtype=float)
    products = np.asarray(im3_dbm, dtype=float)
    if inputs.shape != (2,) or products.shape != (2, 2):
        raise MeasurementError(f"{source}: needs two levels and both IM3 products at each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(products))):
        raise MeasurementError(f"{source}: holds a non-finite number")
    if inputs[1] <= inputs[0]:
        raise MeasurementError(f"{source}: levels do not increase: {inputs.tolist()}")
    slope = float(np.diff(products.mean(axis=1))[0] / (inputs[1] - inputs[0]))
    if not IM3_SLOPE_LOW <= slope <= IM3_SLOPE_HIGH:
        raise MeasurementError(f"{source}: IM3 rises {slope:.3g} dB/dB between {inputs[0]:.4g} and "
                               f"{inputs[1]:.4g} dBm, outside {IM3_SLOPE_LOW} to {IM3_SLOPE_HIGH}, "
                               "so the intercept is undecided")
    return slope


def two_tone(time, output, emf, lower_hz, upper_hz, window, source="record"):
    """Powers of a two-tone record over its last `window` seconds, in dBm.

    Returns the available input power of each tone (their mean, which must agree
    within 0.1 dB), the output of both fundamentals and of both IM3 products at
    2 f1 - f2 and 2 f2 - f1, each as (lower, upper).
    """
    if not 0 < lower_hz < upper_hz:
        raise MeasurementError(f"{source}: tones {lower_hz:.6g} and {upper_hz:.6g} Hz are not in order")
    inputs = [tone_dbm(time, emf, frequency, window, source, emf=True) for frequency in (lower_hz, upper_hz)]
    if abs(inputs[0] - inputs[1]) > 0.1:
        raise MeasurementError(f"{source}: tones of {inputs[0]:.4g} and {inputs[1]:.4g} dBm are not equal")
    fundamental = tuple(tone_dbm(time, output, frequency, window, source) for frequency in (lower_hz, upper_hz))
    products = (2 * lower_hz - upper_hz, 2 * upper_hz - lower_hz)
    im3 = tuple(tone_dbm(time, output, frequency, window, source) for frequency in products)
    return float(np.mean(inputs)), fundamental, im3
