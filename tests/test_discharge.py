import numpy as np
import pytest

from fraku.discharge import NODES, discharge_figures, peak
from fraku.errors import MeasurementError

STOP = 1e-6


def record(points=1001):
    time = np.linspace(0, STOP, points)
    pulse = np.where(np.arange(points) >= 1, np.exp(-(time - time[1]) / 150e-9), 0.0)
    nodes = {name: np.zeros(points) for name in NODES}
    nodes["rfin"] = -8.7 * pulse
    nodes["sup"] = 3.0 * pulse
    nodes["vcc"] = 3.2 * pulse
    nodes["zap"] = -1.33 * pulse
    nodes["lb"] = -0.01 * pulse
    nodes["b1"] = -0.9 * pulse
    return time, nodes


def test_peak_keeps_its_sign():
    assert peak(np.array([0.2, -1.5, 1.0])) == -1.5
    assert peak(np.array([-0.2, 1.5, -1.0])) == 1.5


def test_figures_of_a_negative_discharge():
    time, nodes = record()
    figures = discharge_figures(time, nodes, "gnd", STOP, "test")
    assert figures["rfin_peak_v"] == pytest.approx(-8.7, rel=1e-2)
    assert figures["diode_current_a"] == pytest.approx(-1.32, rel=1e-2)
    assert figures["q1_reverse_vbe_v"] == pytest.approx(0.9, rel=1e-2)
    assert figures["q1_forward_vbe_v"] == pytest.approx(0.0, abs=1e-12)


def test_rfin_against_the_vcc_pin():
    time, nodes = record()
    figures = discharge_figures(time, nodes, "vcc", STOP, "test")
    assert figures["rfin_peak_v"] == pytest.approx(-11.7, rel=1e-2)
    assert figures["vcc_peak_v"] == pytest.approx(3.2, rel=1e-2)


def test_aborted_record_fails():
    time, nodes = record()
    short = {name: values[:500] for name, values in nodes.items()}
    with pytest.raises(MeasurementError, match="before"):
        discharge_figures(time[:500], short, "gnd", STOP, "test")


def test_missing_vector_and_unknown_pin_fail():
    time, nodes = record()
    with pytest.raises(MeasurementError, match="pin"):
        discharge_figures(time, nodes, "rfout", STOP, "test")
    del nodes["clamp"]
    with pytest.raises(MeasurementError, match="clamp"):
        discharge_figures(time, nodes, "gnd", STOP, "test")
