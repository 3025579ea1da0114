#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fraku.constants import CENTER_HZ, TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ  # noqa: E402
from fraku.errors import MeasurementError  # noqa: E402
from fraku.linearity import (compression_dbm, im3_slope, intercept_dbm, tone_dbm, two_tone,  # noqa: E402
                             usable_dbm, vce_limit_dbm, window_range)
from fraku.post import main  # noqa: E402
from fraku.wrdata import read_wrdata  # noqa: E402

# LEVELS OF THE DECK, available power in dBm (each tone's, for two tones)
TONE_LEVELS_DBM = (-40, -30, -27, -24, -21, -18, -15)
PAIR_LEVELS_DBM = (-40, -35)
LEVEL_TOLERANCE_DB = 0.01

TONE_WINDOW_S = 10e-9  # 117 cycles at 11.7 GHz
PAIR_WINDOW_S = 20e-9  # a 50 MHz grid
HBTS = {"vce1": "Q1", "vce2": "Q2", "vce_ref": "Qref"}


def tag(level):
    return f"{'m' if level < 0 else 'p'}{abs(level)}dbm"


def read_level(folder, prefix, level):
    """Time, output, EMF and the three Vce records of one level's file."""
    path = folder / f"{prefix}{level}.dat"
    time, data = read_wrdata(path, 5)  # v(rfout) v(emf) vce1 vce2 vce_ref
    output, emf, *vce = data.T
    return str(path), time, output, emf, vce


def checked_level(measured, level, source):
    if abs(measured - level) > LEVEL_TOLERANCE_DB:
        raise MeasurementError(f"{source}: source gives {measured:.4f} dBm, the level is {level} dBm")
    return measured


def add_ranges(figures, time, vce, window, suffix, source):
    ranges = []
    for name, values in zip(HBTS, vce):
        low, high = window_range(time, values, window, source)
        figures[f"{name}_min_v_{suffix}"] = low
        figures[f"{name}_max_v_{suffix}"] = high
        ranges.append((low, high))
    return ranges


def measure(folder):
    # SINGLE TONE
    levels, gains, ranges, per_level = [], [], [], {}
    for level in TONE_LEVELS_DBM:
        source, time, output, emf, vce = read_level(folder, "tone", level)
        pin = checked_level(tone_dbm(time, emf, CENTER_HZ, TONE_WINDOW_S, source, emf=True), level, source)
        gain = tone_dbm(time, output, CENTER_HZ, TONE_WINDOW_S, source) - pin
        levels.append(pin)
        gains.append(gain)
        per_level[f"gain_db_{tag(level)}"] = gain
        ranges.append(add_ranges(per_level, time, vce, TONE_WINDOW_S, tag(level), source))

    source = f"{folder}, single-tone sweep"
    compression = compression_dbm(levels, gains, source)
    records = {label: ([step[index][0] for step in ranges], [step[index][1] for step in ranges])
               for index, label in enumerate(HBTS.values())}
    vce_limit, _ = vce_limit_dbm(levels, records, source=source)
    figures = {"small_signal_gain_db": gains[0], "ip1db_dbm": compression, "ip1db_vce_dbm": vce_limit,
               "ip1db_usable_dbm": usable_dbm(compression, vce_limit)}
    figures.update(per_level)

    # TWO TONES
    inputs, products, intercepts = [], [], {}
    for level in PAIR_LEVELS_DBM:
        source, time, output, emf, vce = read_level(folder, "pair", level)
        pin, fundamental, im3 = two_tone(time, output, emf, TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ,
                                         PAIR_WINDOW_S, source)
        checked_level(pin, level, source)
        inputs.append(pin)
        products.append(im3)
        intercepts[level] = intercept_dbm(pin, fundamental, im3, source)
        suffix = f"pair_{tag(level)}"
        figures[f"fund_dbm_{suffix}"] = float(np.mean(fundamental))
        figures[f"im3_lower_dbm_{suffix}"] = im3[0]
        figures[f"im3_upper_dbm_{suffix}"] = im3[1]
        figures[f"iip3_dbm_{suffix}"] = intercepts[level]
        add_ranges(figures, time, vce, PAIR_WINDOW_S, suffix, source)

    # the lower intercept of the two levels, once IM3 is shown to rise at about 3 dB/dB
    figures["im3_slope"] = im3_slope(inputs, products, f"{folder}, two-tone levels")
    level = min(intercepts, key=intercepts.get)
    figures["iip3_tone_dbm"] = level
    figures["iip3_dbm"] = intercepts[level]
    return figures


if __name__ == "__main__":
    sys.exit(main("linearity_post", measure))
