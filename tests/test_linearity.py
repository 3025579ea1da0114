import math
import shutil

import numpy as np
import pytest

from conftest import assert_fails, run_deck, run_post
from fraku import MeasurementError
from fraku.constants import CENTER_HZ, TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ
from fraku.linearity import (available_dbm, compression_dbm, im3_slope, intercept_dbm, load_dbm, tone_dbm,
                             two_tone, usable_dbm, vce_limit_dbm)

# CUBIC OF THE CASE DECK, y = a1 x - a3 x^3 with x the input node, matched source
A1 = 8.0
A3 = 518.0
P1DB_DBM = 10 * math.log10(0.145 * A1 / A3 / 100 / 1e-3)  # input amplitude sqrt(0.145 a1/a3)
IIP3_DBM = 10 * math.log10(4 / 3 * A1 / A3 / 100 / 1e-3)  # input amplitude sqrt(4/3 a1/a3)
TONE_WINDOW_S = 10e-9
PAIR_WINDOW_S = 20e-9
BENCH_LEVELS_DBM = (-40, -30, -27, -24, -21, -18, -15)


def input_amplitude(dbm):
    """Peak at a matched input node for an available power in dBm."""
    return math.sqrt(100 * 1e-3 * 10 ** (dbm / 10))


def cubic(x):
    return A1 * x - A3 * x**3


def uneven_time(stop, seed=3):
    generator = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(generator.uniform(0.5e-12, 1.5e-12, int(stop / 0.9e-12)))])
    return time[time <= stop]


def pair_record(dbm, seed=3):
    time = uneven_time(PAIR_WINDOW_S + 1e-9, seed)
    emf = 2 * input_amplitude(dbm) * sum(np.cos(2 * np.pi * f * time) for f in (TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ))
    return time, cubic(emf / 2), emf


def interpolated_crossing(levels, values, threshold):
    index = int(np.argmax(values <= threshold)) if values[-1] < values[0] else int(np.argmax(values > threshold))
    fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
    return levels[index - 1] + fraction * (levels[index] - levels[index - 1])


# POWER
def test_power_conversions():
    assert available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)  # 0.04 / 400 W
    assert load_dbm(1.0) == pytest.approx(10.0, abs=1e-9)  # 1 / 100 W
    time = uneven_time(TONE_WINDOW_S + 1e-9)
    emf = 2 * input_amplitude(-40) * np.cos(2 * np.pi * CENTER_HZ * time + 0.3)
    assert tone_dbm(time, emf, CENTER_HZ, TONE_WINDOW_S, emf=True) == pytest.approx(-40.0, abs=1e-3)
    assert tone_dbm(time, emf / 2, CENTER_HZ, TONE_WINDOW_S) == pytest.approx(-40.0, abs=1e-3)
    with pytest.raises(MeasurementError, match="no power"):
        available_dbm(0.0)


def test_window_of_partial_cycles_fails():
    time = uneven_time(TONE_WINDOW_S + 1e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_dbm(time, np.cos(2 * np.pi * CENTER_HZ * time), CENTER_HZ, 9.99e-9)


# COMPRESSION
def test_compression_of_a_cubic():
    time = uneven_time(TONE_WINDOW_S + 1e-9)
    levels = np.arange(-40.0, -9.9, 0.5)
    gains = []
    for level in levels:
        emf = 2 * input_amplitude(level) * np.cos(2 * np.pi * CENTER_HZ * time)
        gains.append(tone_dbm(time, cubic(emf / 2), CENTER_HZ, TONE_WINDOW_S)
                     - tone_dbm(time, emf, CENTER_HZ, TONE_WINDOW_S, emf=True))
    assert gains[0] == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert compression_dbm(levels, gains) == pytest.approx(P1DB_DBM, abs=0.02)


@pytest.mark.parametrize("levels, gains, message", [
    ([-30, -20, -10], [18.0, 17.5, 17.1], "never falls"),
    ([-30, -10, -20], [18.0, 17.5, 16.0], "do not increase"),
    ([-30, -20, -10], [18.0, np.nan, 16.0], "non-finite"),
    ([-30, -20, -10], [18.0, 16.0], "levels"),
    ([-30], [18.0], "at least two"),
])
def test_compression_needs_a_clean_sweep(levels, gains, message):
    with pytest.raises(MeasurementError, match=message):
        compression_dbm(levels, gains)


# VCE WINDOW
def test_first_hbt_out_is_picked_in_either_order():
    levels = [-30, -27, -24, -21]
    early = ([0.6, 0.5, 0.3, 0.2], [1.3, 1.45, 1.6, 1.7])  # max leaves at -28.0, min at -25.5
    late = ([0.8, 0.7, 0.6, 0.35], [1.0, 1.1, 1.2, 1.3])  # min leaves at -21.6
    steady = ([0.86, 0.86, 0.86, 0.86], [0.87, 0.87, 0.87, 0.87])
    for records in ({"Q1": late, "Q2": early, "Qref": steady}, {"Qref": steady, "Q2": early, "Q1": late}):
        assert vce_limit_dbm(levels, records) == (pytest.approx(-28.0), "Q2")
    assert vce_limit_dbm(levels, {"Q1": late, "Qref": steady}) == (pytest.approx(-21.6), "Q1")

    # both sides out at the same level, the earlier crossing counts
    assert vce_limit_dbm([-30, -27], {"Q2": ([0.5, 0.3], [1.35, 1.5])})[0] == pytest.approx(-29.0)
    assert vce_limit_dbm([-30, -27], {"Q2": ([0.45, 0.3], [1.3, 1.5])})[0] == pytest.approx(-29.0)
    assert usable_dbm(-17.0, -25.0) == usable_dbm(-25.0, -17.0) == -25.0


def test_undecided_vce_fails():
    levels = [-30, -27, -24]
    with pytest.raises(MeasurementError, match="already outside"):
        vce_limit_dbm(levels, {"Q2": ([0.35, 0.3, 0.2], [1.0, 1.1, 1.2])})
    with pytest.raises(MeasurementError, match="no Vce leaves"):
        vce_limit_dbm(levels, {"Q1": ([0.8, 0.7, 0.6], [1.0, 1.1, 1.2]), "Qref": ([0.8] * 3, [0.9] * 3)})


# TWO TONES
def test_intercept_and_slope_of_a_cubic():
    inputs, products = [], []
    for level in (-40, -35):
        pin, fundamental, im3 = two_tone(*pair_record(level), TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ, PAIR_WINDOW_S)
        assert pin == pytest.approx(level, abs=1e-3)
        assert intercept_dbm(pin, fundamental, im3) == pytest.approx(IIP3_DBM, abs=0.03)
        inputs.append(pin)
        products.append(im3)
    assert im3_slope(inputs, products) == pytest.approx(3.0, abs=0.01)


def test_products_are_read_at_their_own_frequencies():
    time = uneven_time(PAIR_WINDOW_S + 1e-9)
    amplitudes = {11.45e9: 3e-3, 11.55e9: 1e-3, 11.65e9: 0.1, 11.75e9: 0.2, 11.85e9: 2e-3, 11.95e9: 5e-3,
                  23.4e9: 0.05, 35.05e9: 0.01}
    output = sum(peak * np.cos(2 * np.pi * f * time) for f, peak in amplitudes.items())
    emf = 0.02 * (np.cos(2 * np.pi * TWO_TONE_LOWER_HZ * time) + np.cos(2 * np.pi * TWO_TONE_UPPER_HZ * time))
    pin, fundamental, im3 = two_tone(time, output, emf, TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ, PAIR_WINDOW_S)
    assert fundamental == pytest.approx((load_dbm(0.1), load_dbm(0.2)), abs=1e-3)
    assert im3 == pytest.approx((load_dbm(1e-3), load_dbm(2e-3)), abs=1e-3)


def test_swapped_or_unequal_tones_fail():
    with pytest.raises(MeasurementError, match="not below"):
        intercept_dbm(-40.0, (-88.2, -88.2), (-22.0, -22.0))
    time, output, emf = pair_record(-40)
    emf = emf + 0.12 * emf.max() * np.cos(2 * np.pi * TWO_TONE_UPPER_HZ * time)
    with pytest.raises(MeasurementError, match="not equal"):
        two_tone(time, output, emf, TWO_TONE_LOWER_HZ, TWO_TONE_UPPER_HZ, PAIR_WINDOW_S)


@pytest.mark.parametrize("im3, message", [
    ([[-90.0, -90.0], [-80.0, -80.0]], "outside"),  # slope 2
    ([[-90.0, -90.0], [-70.0, -70.0]], "outside"),  # slope 4
])
def test_slope_off_third_order_fails(im3, message):
    with pytest.raises(MeasurementError, match=message):
        im3_slope([-40.0, -35.0], im3)
    assert im3_slope([-40.0, -35.0], [[-90.0, -92.0], [-75.0, -77.0]]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError, match="do not increase"):
        im3_slope([-35.0, -40.0], [[-75.0, -75.0], [-90.0, -90.0]])


# CUBIC IN NGSPICE, THROUGH THE POST SCRIPT
@pytest.fixture(scope="module")
def cubic_outputs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    run_deck("linearity_cubic.sp", folder)
    return folder


def test_cubic_deck_through_post(cubic_outputs):
    code, figures, stderr = run_post("linearity_post.py", cubic_outputs)
    assert code == 0, stderr
    levels = np.array(BENCH_LEVELS_DBM, dtype=float)
    amplitudes = np.array([input_amplitude(level) for level in levels])
    gains = 20 * np.log10(A1 - 0.75 * A3 * amplitudes**2)
    assert figures["small_signal_gain_db"] == pytest.approx(gains[0], abs=0.005)
    assert figures["gain_db_m21dbm"] == pytest.approx(gains[4], abs=0.005)
    assert figures["ip1db_dbm"] == pytest.approx(interpolated_crossing(levels, gains, gains[0] - 1), abs=0.01)
    assert figures["ip1db_dbm"] == pytest.approx(P1DB_DBM, abs=0.3)

    # the deck's Q2 record is 1.0 - 30 x, so its maximum leaves 1.4 V first
    maxima = 1.0 + 30 * amplitudes
    assert figures["ip1db_vce_dbm"] == pytest.approx(interpolated_crossing(levels, maxima, 1.4), abs=0.02)
    assert figures["ip1db_usable_dbm"] == figures["ip1db_vce_dbm"]
    assert figures["vce2_max_v_m30dbm"] == pytest.approx(1.3, abs=2e-3)

    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.03)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_missing_level_fails(cubic_outputs, tmp_path):
    for path in cubic_outputs.glob("*.dat"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "tone-21.dat").unlink()
    assert_fails("linearity_post.py", tmp_path, "tone-21.dat")


def test_level_other_than_named_fails(cubic_outputs, tmp_path):
    for path in cubic_outputs.glob("*.dat"):
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(cubic_outputs / "tone-24.dat", tmp_path / "tone-21.dat")
    assert_fails("linearity_post.py", tmp_path, "the level is -21 dBm")
