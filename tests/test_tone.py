import math

import numpy as np
import pytest

from conftest import deck_resistor, hbt_record, run_deck, run_post
from fraku import MeasurementError, read_wrdata, tone_amplitude, tone_phasor, transducer_gain_db
from fraku.constants import CENTER_HZ, TONE_CYCLES
from fraku.tone import tone_start

AMPLITUDE = 0.1
PHASE = 0.4


def signal(time):
    omega = 2 * math.pi * CENTER_HZ
    return 0.3 + AMPLITUDE * np.cos(omega * time + PHASE) + 0.05 * np.cos(2 * omega * time + 1.0)


def uneven_time(stop, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-12, 1.6e-12, int(2 * stop / 0.9e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_uniform_steps():
    time = np.arange(0, 20e-9, 0.5e-12)
    assert tone_amplitude(time, signal(time)) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_uneven_steps():
    time = uneven_time(20e-9)
    assert np.ptp(np.diff(time)) > 1e-12
    phasor = tone_phasor(time, signal(time))
    assert abs(phasor) == pytest.approx(AMPLITUDE, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(PHASE, abs=1e-3)


def test_only_the_last_cycles_are_used():
    time = uneven_time(30e-9)
    values = signal(time)
    values[time < 30e-9 - TONE_CYCLES / CENTER_HZ - 0.1e-9] *= 5
    assert tone_amplitude(time, values) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_repeated_time_points_are_tolerated():
    time = np.arange(0, 20e-9, 0.5e-12)
    time = np.insert(time, 2000, time[2000])
    assert tone_amplitude(time, signal(time)) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_short_record_fails():
    time = np.arange(0, 10e-9, 0.5e-12)
    with pytest.raises(MeasurementError, match="shorter than"):
        tone_amplitude(time, signal(time))


def test_coarse_record_fails():
    time = np.arange(0, 20e-9, 40e-12)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone_amplitude(time, signal(time))


def test_time_going_back_fails():
    time = np.arange(0, 20e-9, 0.5e-12)
    time[100] = time[98]
    with pytest.raises(MeasurementError, match="time goes back"):
        tone_amplitude(time, signal(time))


def test_gain_of_a_matched_load_is_0_db():
    time = uneven_time(20e-9)
    emf = signal(time)
    assert transducer_gain_db(time, emf / 2, emf) == pytest.approx(0.0, abs=1e-3)


def test_pad_in_ngspice(tmp_path):
    run_deck("tran_pad.sp", tmp_path)
    time, data = read_wrdata(tmp_path / "tran.dat", 2)
    assert time[-1] == pytest.approx(46e-9)
    assert tone_amplitude(time, data[:, 1]) == pytest.approx(AMPLITUDE, rel=1e-3)

    hbt_record(tmp_path)
    code, figures, stderr = run_post("tran_post.py", tmp_path)
    assert code == 0, stderr
    shunt_resistance = deck_resistor("tran_pad.sp", "rpad1")
    arm = deck_resistor("tran_pad.sp", "rpad2")
    load = shunt_resistance * 50 / (shunt_resistance + 50)
    node = load / (load + arm)
    source = shunt_resistance * (arm + load) / (shunt_resistance + arm + load)
    expected = 20 * math.log10(2 * node * source / (source + 50))
    assert expected == pytest.approx(-3.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)


def test_single_scale_wrdata_is_read(tmp_path):
    path = tmp_path / "tran.dat"
    time = np.arange(0, 20e-9, 0.5e-12)
    np.savetxt(path, np.column_stack([time, signal(time) / 2, signal(time)]))
    scale, data = read_wrdata(path, 2)
    assert data.shape == (len(time), 2)
    assert transducer_gain_db(scale, data[:, 0], data[:, 1]) == pytest.approx(0.0, abs=1e-3)


def test_tone_start_is_the_first_point_off_the_rest_value():
    time = np.linspace(0, 10e-9, 10001)
    emf = np.where(time >= 4e-9, 0.2 + 0.1 * np.sin(2 * np.pi * 11.7e9 * (time - 4e-9)), 0.2)
    assert tone_start(time, emf) == pytest.approx(4e-9, abs=2e-12)
    assert tone_start(time, -emf) == pytest.approx(4e-9, abs=2e-12)


def test_tone_start_without_a_tone_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasurementError, match="holds no tone"):
        tone_start(time, np.full(101, 0.2), "emf record")

