import math

import numpy as np
import pytest
from scipy.constants import k

from conftest import abcd_to_s, deck_resistor, run_deck, run_post, series, shunt
from fraku import MeasurementError, noise_factor, noise_figure_db, noise_figures, read_noise
from fraku.constants import BAND_HIGH_HZ, BAND_LOW_HZ


def pad_loss(deck):
    shunt_resistance = deck_resistor(deck, "rpad1")
    abcd = shunt(shunt_resistance) @ series(deck_resistor(deck, "rpad2")) @ shunt(deck_resistor(deck, "rpad3"))
    return 1 / abs(abcd_to_s(abcd)[1, 0]) ** 2


# FORMULA
def test_source_noise_alone_doubles_f():
    inoise = math.sqrt(4 * k * 290 * 50)
    assert noise_factor(inoise) == pytest.approx(2.0, rel=1e-12)
    assert noise_figure_db(inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_no_added_noise_is_0_db():
    assert noise_figure_db(0.0) == 0.0


# WORST AND SPOT VALUES
def band_noise(factors):
    freq = np.linspace(BAND_LOW_HZ, BAND_HIGH_HZ, len(factors))
    return freq, np.sqrt((np.asarray(factors) - 1) * 4 * k * 290 * 50)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_nf_found_at_either_end(order):
    factors = np.array([3.0, 2.5, 2.2, 2.1, 2.0])[::order]
    figures = noise_figures(*band_noise(factors))
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-9)


def test_points_outside_the_band_are_ignored():
    freq = np.array([10.0e9, 10.6e9, 10.7e9, 11.7e9, 12.75e9, 12.8e9])
    factors = np.array([9.0, 8.0, 1.5, 1.4, 1.6, 7.0])
    inoise = np.sqrt((factors - 1) * 4 * k * 290 * 50)
    figures = noise_figures(freq, inoise)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1.6), abs=1e-9)
    assert figures["nf_11g7_db"] == pytest.approx(10 * math.log10(1.4), abs=1e-9)


def test_band_edges_between_points_are_interpolated():
    freq = np.array([10.2e9, 11.2e9, 12.2e9, 13.2e9])
    factors = np.array([3.0, 2.0, 2.0, 2.0])
    inoise = np.sqrt((factors - 1) * 4 * k * 290 * 50)
    figures = noise_figures(freq, inoise)
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert figures["nf_11g7_db"] == pytest.approx(10 * math.log10(2.0), abs=1e-9)


def test_band_not_covered_fails():
    freq = np.linspace(10.7e9, 12.5e9, 10)
    with pytest.raises(MeasurementError, match="do not cover"):
        noise_figures(freq, np.full(10, 1e-9))


# PAD IN NGSPICE
def test_pad_at_290_k_reads_3_db(tmp_path):
    run_deck("noise_pad_290k.sp", tmp_path)
    freq, inoise = read_noise(tmp_path / "noise.dat")
    assert len(freq) == 40
    code, figures, stderr = run_post("noise_post.py", tmp_path)
    assert code == 0, stderr
    expected = 10 * math.log10(pad_loss("noise_pad_290k.sp"))
    assert expected == pytest.approx(3.0, abs=1e-3)
    for name in ("nf_max_db", "nf_11g7_db"):
        assert figures[name] == pytest.approx(3.0, abs=0.05)
        assert figures[name] == pytest.approx(expected, abs=0.002)


def test_pad_at_358_k_is_read_against_t0(tmp_path):
    run_deck("noise_pad_358k.sp", tmp_path)
    code, figures, stderr = run_post("noise_post.py", tmp_path)
    assert code == 0, stderr
    loss = pad_loss("noise_pad_358k.sp")
    expected = 10 * math.log10(1 + (loss - 1) * 358.0 / 290.0)
    for name in ("nf_max_db", "nf_11g7_db"):
        assert figures[name] == pytest.approx(expected, abs=0.005)
    assert figures["nf_max_db"] > 3.3  # read against its own 358 K it would stay at 3.0 dB
