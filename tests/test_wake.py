import numpy as np
import pytest

from fraku.errors import MeasurementError
from conftest import hbt_record, run_deck, run_post
from fraku.wake import crossings, pulse_edges, settle_time, window_max, window_mean


def exponential(tau=10e-9, start=20e-9, final=5.5e-3, points=4001):
    time = np.linspace(0, 100e-9, points)
    values = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, values


def test_settle_time_of_exponential():
    time, values = exponential()
    assert settle_time(time, values, 20e-9, 5.5e-3) == pytest.approx(10e-9 * np.log(100), rel=2e-3)


def test_settle_time_from_above_and_below():
    time, rising = exponential()
    falling = 2 * 5.5e-3 - rising
    assert settle_time(time, falling, 20e-9, 5.5e-3) == pytest.approx(settle_time(time, rising, 20e-9, 5.5e-3))


def test_settle_time_sees_a_late_excursion():
    time, values = exponential()
    values = values.copy()
    values[(time > 80e-9) & (time < 81e-9)] *= 1.05
    assert settle_time(time, values, 20e-9, 5.5e-3) > 60e-9


def test_never_settled_fails():
    time, values = exponential(tau=40e-9)
    with pytest.raises(MeasurementError, match="never settles"):
        settle_time(time, values, 20e-9, 5.5e-3)


def test_pulse_edges_interpolated():
    time = np.linspace(0, 40e-9, 401)
    control = np.interp(time, [0, 5e-9, 5.1e-9, 25e-9, 25.1e-9, 40e-9], [0, 0, 1.8, 1.8, 0, 0])
    asserted, released = pulse_edges(time, control, 0.9)
    assert asserted == pytest.approx(5.05e-9, abs=1e-12)
    assert released == pytest.approx(25.05e-9, abs=1e-12)


def test_two_pulses_fail():
    time = np.linspace(0, 4, 401)
    control = (np.sin(2 * np.pi * time) > 0).astype(float)
    assert len(crossings(time, control, 0.5)[0]) >= 2
    with pytest.raises(MeasurementError, match="one high pulse"):
        pulse_edges(time, control, 0.5)


def test_window_mean_and_max_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 3.0 * time
    assert window_mean(time, values, 1.0, 4.0) == pytest.approx(7.5)
    assert window_max(time, values, 0.5, 3.0) == pytest.approx(9.0)
    assert window_max(time, values[::-1], 0.5, 3.0) == pytest.approx(21.0)


def test_window_outside_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_tran_post_reads_the_wake_of_a_known_record(tmp_path):
    run_deck("tran_pad.sp", tmp_path)
    vce = hbt_record(tmp_path)
    code, figures, stderr = run_post("tran_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["hbt_vce_max_v"] == pytest.approx(vce)
    assert figures["wake_ns"] == pytest.approx(np.log(100), abs=0.06)
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-3)
    # second half of the 4 ns pulse, clear of the release: 4.05 to 5.85 ns after a 2.05 ns edge
    expected = 5.5e3 * (np.exp(-2.0) - np.exp(-3.8)) / 1.8
    assert figures["pd_ic1_ua"] == pytest.approx(expected, rel=0.02)
    assert figures["vce_ref_wake_max_v"] == pytest.approx(1.0, abs=1e-3)
    # the bump ends 1.95 ns into the wake-up RC's fall
    assert figures["vce1_wake_max_v"] == pytest.approx(1.3 - 0.2 * np.exp(-1.95), abs=2e-3)
    assert figures["vce2_max_v"] == pytest.approx(0.9, abs=1e-3)
    # first conducting point lies a time step past 1% of the final current
    assert 1.19 <= figures["vce1_on_wake_max_v"] <= 1.198


def test_tran_post_without_the_hbt_record_fails(tmp_path):
    run_deck("tran_pad.sp", tmp_path)
    code, _, stderr = run_post("tran_post.py", tmp_path)
    assert code != 0
    assert "hbt.dat" in stderr
