#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.band import band_max  # noqa: E402
from fraku.constants import BAND_HIGH_HZ, BAND_LOW_HZ  # noqa: E402
from fraku.errors import MeasurementError  # noqa: E402
from fraku.noise import noise_factor, noise_figures, read_noise  # noqa: E402
from fraku.post import main  # noqa: E402


def measure(folder):
    freq, inoise_sb = read_noise(folder / "noise_sb.dat")
    freq_host, inoise_host = read_noise(folder / "noise_host.dat")
    if freq.shape != freq_host.shape or not np.allclose(freq, freq_host, rtol=1e-9, atol=0):
        raise MeasurementError(f"{folder}: the two noise runs were taken at different frequencies")
    self_biased = noise_figures(freq, inoise_sb, str(folder / "noise_sb.dat"))
    host = noise_figures(freq, inoise_host, str(folder / "noise_host.dat"))

    # the penalty is the largest difference at one frequency, not the difference of the worsts,
    # and its magnitude, so that a self-biased mode quieter by rounding reads as a small penalty
    difference = 10.0 * np.log10(noise_factor(inoise_sb) / noise_factor(inoise_host))
    penalty = band_max(freq, np.abs(difference), BAND_LOW_HZ, BAND_HIGH_HZ, str(folder))
    return {"nf_sb_max_db": self_biased["nf_max_db"], "nf_sb_11g7_db": self_biased["nf_11g7_db"],
            "nf_host_max_db": host["nf_max_db"], "nf_sb_penalty_db": float(penalty)}


if __name__ == "__main__":
    sys.exit(main("noise_sb_post", measure))
