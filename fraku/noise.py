import numpy as np

from .band import band_max, check_axis, value_at
from .constants import BAND_HIGH_HZ, BAND_LOW_HZ, BOLTZMANN, CENTER_HZ, T0_K, Z0_OHM
from .errors import MeasurementError
from .wrdata import read_wrdata


def noise_factor(inoise, resistance=Z0_OHM):
    """F from the input-referred noise density (V/sqrt(Hz)) at a noiseless source resistance.

    The reference is always T0, whatever temperature the deck ran at, as the IEEE
    definition asks.
    """
    inoise = np.asarray(inoise, dtype=float)
    return 1.0 + inoise ** 2 / (4.0 * BOLTZMANN * T0_K * resistance)


def noise_figure_db(inoise, resistance=Z0_OHM):
    return 10.0 * np.log10(noise_factor(inoise, resistance))


def read_noise(path):
    """(frequency, inoise) from `wrdata FILE inoise_spectrum` of a noise1 plot."""
    freq, data = read_wrdata(path, 1)
    inoise = data[:, 0]
    check_axis(freq, str(path))
    if np.any(freq <= 0):
        raise MeasurementError(f"{path}: frequency column holds a value at or below zero")
    if np.any(inoise < 0):
        raise MeasurementError(f"{path}: negative noise density, not an inoise_spectrum column")
    if not np.any(inoise > 0):
        raise MeasurementError(f"{path}: noise density is zero everywhere")
    return freq, inoise


def noise_figures(freq, inoise, source="noise data"):
    """Worst NF over the band and NF at the band center, both in dB."""
    factor = noise_factor(inoise)
    worst = band_max(freq, factor, BAND_LOW_HZ, BAND_HIGH_HZ, source)
    center = value_at(freq, factor, CENTER_HZ, source)
    return {"nf_max_db": 10.0 * np.log10(worst), "nf_11g7_db": 10.0 * np.log10(center)}
