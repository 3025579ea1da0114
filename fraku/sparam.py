import numpy as np

from .band import band_max, band_min, value_at
from .constants import BAND_HIGH_HZ, BAND_LOW_HZ, CENTER_HZ, MAGNITUDE_FLOOR, STABILITY_HIGH_HZ, STABILITY_LOW_HZ
from .errors import MeasurementError

PORTS = {"s11": (0, 0), "s21": (1, 0), "s12": (0, 1), "s22": (1, 1)}


def s_db(network, name):
    """20 log10 |S| of one parameter (s11, s21, s12 or s22) over the network's frequencies."""
    row, column = PORTS[name]
    magnitude = np.abs(network.s[:, row, column])
    return 20.0 * np.log10(np.maximum(magnitude, MAGNITUDE_FLOOR))


def worst_db(network, name, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, source="network"):
    """Worst |S| in dB over a band: the least S21, the greatest of the others."""
    values = s_db(network, name)
    if name == "s21":
        return band_min(network.f, values, low, high, source)
    return band_max(network.f, values, low, high, source)


def match_figures(network, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, source="network"):
    return {
        "s11_max_db": worst_db(network, "s11", low, high, source),
        "s21_min_db": worst_db(network, "s21", low, high, source),
        "s22_max_db": worst_db(network, "s22", low, high, source),
        "s12_max_db": worst_db(network, "s12", low, high, source),
    }


def gain_figures(network, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, centre=CENTER_HZ, source="network"):
    """S21 in dB at the centre, its least and greatest over the band and the peak-to-peak ripple."""
    s21 = s_db(network, "s21")
    least = band_min(network.f, s21, low, high, source)
    greatest = band_max(network.f, s21, low, high, source)
    return {
        "s21_11g7_db": value_at(network.f, s21, centre, source),
        "s21_max_db": greatest,
        "s21_ripple_db": greatest - least,
    }


def isolation_figures(network, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, source="network"):
    """Greatest |S| in dB of every parameter over a band, for a unit in power-down."""
    return {f"{name}_off_max_db": band_max(network.f, s_db(network, name), low, high, source) for name in PORTS}


def determinant(network):
    s = network.s
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def rollett_k(network, source="network"):
    s = network.s
    loop = np.abs(s[:, 0, 1] * s[:, 1, 0])
    if np.any(loop == 0):
        index = int(np.argmax(loop == 0))
        raise MeasurementError(f"{source}: S12 S21 is zero at {network.f[index]:.9g} Hz, K is undefined")
    numerator = 1.0 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(determinant(network)) ** 2
    return numerator / (2.0 * loop)


def stability_figures(network, low=STABILITY_LOW_HZ, high=STABILITY_HIGH_HZ, source="network"):
    """Least Rollett K and greatest |delta| over a band."""
    return {
        "k_min": band_min(network.f, rollett_k(network, source), low, high, source),
        "delta_max": band_max(network.f, np.abs(determinant(network)), low, high, source),
    }
