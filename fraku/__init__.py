from .band import band_max, band_min, band_samples, value_at
from .constants import (BAND_HIGH_HZ, BAND_LOW_HZ, CENTER_HZ, STABILITY_HIGH_HZ, STABILITY_LOW_HZ,
                        T0_K, TONE_CYCLES, Z0_OHM)
from .errors import MeasurementError
from .noise import noise_factor, noise_figure_db, noise_figures, read_noise
from .sparam import determinant, gain_figures, match_figures, rollett_k, s_db, stability_figures, worst_db
from .tone import tone_amplitude, tone_phasor, transducer_gain_db
from .touchstone import parse_s2p, read_s2p
from .wrdata import read_wrdata

__all__ = [
    "BAND_HIGH_HZ", "BAND_LOW_HZ", "CENTER_HZ", "STABILITY_HIGH_HZ", "STABILITY_LOW_HZ", "T0_K", "TONE_CYCLES",
    "Z0_OHM", "MeasurementError", "band_max", "band_min", "band_samples", "value_at", "noise_factor",
    "noise_figure_db", "noise_figures", "read_noise", "determinant", "gain_figures", "match_figures", "rollett_k",
    "s_db", "stability_figures", "worst_db", "tone_amplitude", "tone_phasor", "transducer_gain_db", "parse_s2p",
    "read_s2p", "read_wrdata",
]
