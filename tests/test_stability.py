import numpy as np
import pytest
import skrf

from conftest import abcd_to_s, run_deck, run_post, series, shunt
from fraku import read_s2p, rollett_k, stability_figures
from fraku.constants import STABILITY_HIGH_HZ, STABILITY_LOW_HZ


def hand_k(s):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21)), abs(delta)


def test_resistive_pad_has_its_known_k(tmp_path):
    run_deck("stability_pad.sp", tmp_path)
    net = read_s2p(tmp_path / "stability.s2p", points=400)
    assert net.f[0] == pytest.approx(STABILITY_LOW_HZ)
    assert net.f[-1] == pytest.approx(STABILITY_HIGH_HZ)

    expected = abcd_to_s(series(20) @ shunt(100) @ series(60))
    assert np.allclose(net.s, expected, atol=1e-6)
    k_expected, delta_expected = hand_k(expected)
    assert k_expected > 1.5

    code, figures, stderr = run_post("stability_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["k_min"] == pytest.approx(k_expected, rel=1e-4)
    assert figures["delta_max"] == pytest.approx(delta_expected, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_k_and_delta_found_at_either_end(order):
    freq = np.linspace(STABILITY_LOW_HZ, STABILITY_HIGH_HZ, 4)
    reflection = np.array([0.1, 0.2, 0.3, 0.4])[::order]
    s = np.zeros((4, 2, 2), dtype=complex)
    s[:, 0, 0] = reflection
    s[:, 1, 1] = reflection
    s[:, 1, 0] = 2.0
    s[:, 0, 1] = 0.1
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)

    by_hand = [hand_k(matrix) for matrix in s]
    assert np.allclose(rollett_k(net), [value for value, _ in by_hand])
    figures = stability_figures(net)
    assert figures["k_min"] == pytest.approx(hand_k(s[np.argmax(reflection)])[0])
    assert figures["delta_max"] == pytest.approx(abs(0.1 ** 2 - 0.2))
    assert figures["k_min"] == pytest.approx(min(value for value, _ in by_hand))
