import numpy as np
import pytest

from fraku.errors import MeasurementError
from fraku.supply import Device, gate_voltage, sweep_figures, thresholds

START, LOW, HIGH = 3e-6, 1.95, 3.5


def sweep(points=4301):
    """vcc at 1.8 V until START, up to HIGH over 20 us and back to LOW over 20 us."""
    time = np.linspace(0, 43e-6, points)
    vcc = np.interp(time, [0, START, START + 20e-6, START + 40e-6, 43e-6], [1.8, 1.8, HIGH, LOW, LOW])
    return time, vcc


def half(vcc, current=1e-3):
    """A cascode half: Vce is half of vcc plus 10 mV, Vcb a fixed 0.5 V, forward Vbe 0.8 V."""
    return Device(vce=vcc / 2 + 0.01, vcb=np.full_like(vcc, 0.5), vbe=np.full_like(vcc, 0.8),
                  current=np.full_like(vcc, current), active=5.5e-3)


def test_half_of_vcc_leaves_at_2v78():
    time, vcc = sweep()
    figures = sweep_figures(time, vcc, {"q": half(vcc)}, START, LOW, HIGH, 63, "test")
    assert figures["safe_vcc_v"] == pytest.approx(2.78, abs=0.005)
    assert figures["q_vce_on_max_v"] == pytest.approx(1.76, abs=1e-3)
    assert figures["q_ic_at_vce_max_ma"] == pytest.approx(1.0)
    # 2.8 to 3.5 V in 25 mV steps on both passes
    assert figures["out_points"] == 2 * 29


def test_device_below_one_percent_is_not_conducting():
    time, vcc = sweep()
    device = half(vcc)
    device.current = np.where(vcc < 2.5, 1e-3, 50e-6)  # 50 uA is under 1% of 5.5 mA
    figures = sweep_figures(time, vcc, {"q": device}, START, LOW, HIGH, 63, "test")
    assert figures["safe_vcc_v"] == HIGH
    assert figures["out_points"] == 0
    assert figures["q_vce_on_max_v"] == pytest.approx(1.26, abs=1e-3)


def test_device_without_probe_counts_everywhere():
    time, vcc = sweep()
    device = half(vcc)
    device.current = None
    figures = sweep_figures(time, vcc, {"q": device}, START, LOW, HIGH, 63, "test")
    assert figures["safe_vcc_v"] == pytest.approx(2.78, abs=0.005)
    assert "q_ic_at_vce_max_ma" not in figures


def test_reverse_vbe_and_vcb_count_at_any_current():
    time, vcc = sweep()
    device = Device(vce=np.full_like(vcc, 0.3), vcb=vcc + 0.5, vbe=-(vcc - 2.2))
    figures = sweep_figures(time, vcc, {"q": device}, START, LOW, HIGH, 63, "test")
    # reverse Vbe passes 1.0 V at 3.2 V of vcc, Vcb passes 3.8 V at 3.3 V
    assert figures["safe_vcc_v"] == pytest.approx(3.2, abs=0.01)
    assert figures["q_vbe_reverse_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["q_vcb_max_v"] == pytest.approx(4.0, abs=1e-3)


def test_thresholds_with_hysteresis():
    time, vcc = sweep()
    rising = np.arange(time.size) <= np.argmax(vcc)
    tripped = np.where(rising, vcc > 2.3, vcc > 2.2)
    pdi = np.where(tripped, 0.9 * vcc, 0.0)
    rise, fall = thresholds(time, vcc, pdi, START, LOW, HIGH, "test")
    assert rise == pytest.approx(2.3, abs=0.005)
    assert fall == pytest.approx(2.2, abs=0.005)


def test_guard_that_never_trips_fails():
    time, vcc = sweep()
    with pytest.raises(MeasurementError, match="never rises"):
        thresholds(time, vcc, np.zeros_like(vcc), START, LOW, HIGH, "test")


def test_sweep_short_of_the_top_fails():
    time, vcc = sweep()
    with pytest.raises(MeasurementError, match="not 3.5"):
        sweep_figures(time, 0.8 * vcc, {"q": half(vcc)}, START, LOW, HIGH, 63, "test")


def test_gate_voltage_takes_the_larger_side():
    drain = np.array([0.0, 3.5])
    gate = np.array([0.4, 0.4])
    source = np.array([0.0, 0.0])
    assert gate_voltage(drain, gate, source) == pytest.approx(3.1)


def test_device_that_never_conducts_fails():
    time, vcc = sweep()
    with pytest.raises(MeasurementError, match="never conducts"):
        sweep_figures(time, vcc, {"q": half(vcc, current=0.0)}, START, LOW, HIGH, 63, "test")
