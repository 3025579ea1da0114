import numpy as np
import pytest
import skrf

from conftest import FIGURE, abcd_to_s, run_deck, run_post, series, shunt, write_s2p
from fraku import gain_figures, match_figures, read_s2p, s_db, worst_db
from fraku.constants import BAND_HIGH_HZ, BAND_LOW_HZ


def network(freq, s):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def tee_pad(first, leg, second):
    return abcd_to_s(series(first) @ shunt(leg) @ series(second))


# DECKS IN NGSPICE
def test_through(tmp_path):
    run_deck("sparam_through.sp", tmp_path)
    assert len(read_s2p(tmp_path / "sparam.s2p", points=40).f) == 40
    code, figures, stderr = run_post("sparam_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["s21_min_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["s12_max_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["s11_max_db"] < -40
    assert figures["s22_max_db"] < -40


def test_series_50_ohm(tmp_path):
    run_deck("sparam_series50.sp", tmp_path)
    net = read_s2p(tmp_path / "sparam.s2p")
    assert np.allclose(np.abs(net.s[:, 0, 0]), 1 / 3, atol=1e-5)
    assert np.allclose(np.abs(net.s[:, 1, 0]), 2 / 3, atol=1e-5)
    code, figures, stderr = run_post("sparam_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-3)
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-3)


def test_swapped_ports_change_s11_of_an_asymmetric_pad(tmp_path):
    straight = tmp_path / "straight"
    swapped = tmp_path / "swapped"
    straight.mkdir()
    swapped.mkdir()
    run_deck("sparam_pad.sp", straight)
    run_deck("sparam_pad_swapped.sp", swapped)
    forward = read_s2p(straight / "sparam.s2p")
    reverse = read_s2p(swapped / "sparam.s2p")

    expected = tee_pad(20, 100, 60)
    assert expected[0, 0].real == pytest.approx((20 + 100 * 110 / 210 - 50) / (20 + 100 * 110 / 210 + 50))
    assert np.allclose(forward.s, expected, atol=1e-6)
    assert np.allclose(reverse.s[:, 0, 0], expected[1, 1], atol=1e-6)
    assert np.allclose(reverse.s[:, 1, 1], expected[0, 0], atol=1e-6)
    assert abs(abs(expected[0, 0]) - abs(expected[1, 1])) > 0.1

    code, figures, stderr = run_post("sparam_post.py", straight)
    assert code == 0, stderr
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(abs(expected[0, 0])), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(abs(expected[1, 1])), abs=1e-3)


def test_forward_and_reverse_gain_are_not_confused(tmp_path):
    run_deck("sparam_amp.sp", tmp_path)
    code, figures, stderr = run_post("sparam_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert figures["s12_max_db"] < -100
    assert figures["s11_max_db"] < -100


# WORST VALUE OVER THE BAND
@pytest.mark.parametrize("order", [1, -1])
def test_worst_found_at_either_end(order, tmp_path):
    freq = np.linspace(BAND_LOW_HZ, BAND_HIGH_HZ, 5)
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 0, 0] = np.array([0.10, 0.12, 0.15, 0.20, 0.40])[::order]
    s[:, 1, 0] = np.array([3.0, 4.0, 5.0, 6.0, 7.0])[::order]
    s[:, 0, 1] = np.array([0.01, 0.02, 0.03, 0.04, 0.05])[::order] * 1j
    s[:, 1, 1] = -np.array([0.30, 0.25, 0.20, 0.15, 0.10])[::order]
    figures = match_figures(network(freq, s))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.40))
    assert figures["s21_min_db"] == pytest.approx(20 * np.log10(3.0))
    assert figures["s12_max_db"] == pytest.approx(20 * np.log10(0.05))
    assert figures["s22_max_db"] == pytest.approx(20 * np.log10(0.30))

    write_s2p(tmp_path / "sparam.s2p", freq, s)
    code, printed, stderr = run_post("sparam_post.py", tmp_path)
    assert code == 0, stderr
    for name, value in figures.items():
        assert printed[name] == pytest.approx(value, abs=1e-4)


def test_points_just_outside_the_band_are_ignored():
    freq = np.array([10.69e9, 10.7e9, 11.7e9, 12.75e9, 12.76e9])
    s = np.zeros((5, 2, 2), dtype=complex)
    s[:, 0, 0] = [0.9, 0.2, 0.1, 0.3, 0.8]
    s[:, 1, 0] = [1.0, 5.0, 6.0, 4.0, 1.5]
    net = network(freq, s)
    assert worst_db(net, "s11") == pytest.approx(20 * np.log10(0.3))
    assert worst_db(net, "s21") == pytest.approx(20 * np.log10(4.0))


# GAIN FLATNESS
def test_gain_figures_of_a_known_passband(tmp_path):
    """S21 of 18, 19, 21 and 17 dB in band, with 10 and 25 dB just outside it.

    By hand: the ripple is 21 - 17 = 4 dB, and 11.7 GHz lies halfway from 19 dB at 11.45 GHz to
    21 dB at 11.95 GHz, so 20 dB.
    """
    freq = np.array([10.6e9, 10.7e9, 11.45e9, 11.95e9, 12.75e9, 12.9e9])
    s = np.zeros((6, 2, 2), dtype=complex)
    s21_db = np.array([10.0, 18.0, 19.0, 21.0, 17.0, 25.0])
    s[:, 1, 0] = 10 ** (s21_db / 20) * np.exp(-1j * np.linspace(0.0, 3.0, 6))
    figures = gain_figures(network(freq, s))
    assert figures == pytest.approx({"s21_11g7_db": 20.0, "s21_max_db": 21.0, "s21_ripple_db": 4.0})

    write_s2p(tmp_path / "sparam.s2p", freq, s)
    code, printed, stderr = run_post("sparam_post.py", tmp_path)
    assert code == 0, stderr
    assert printed["s21_ripple_db"] == pytest.approx(4.0, abs=1e-4)
    assert printed["s21_11g7_db"] == pytest.approx(20.0, abs=1e-4)


def test_exact_zero_reads_as_a_number():
    freq = np.linspace(BAND_LOW_HZ, BAND_HIGH_HZ, 3)
    values = s_db(network(freq, np.zeros((3, 2, 2))), "s11")
    assert np.all(np.isfinite(values)) and np.all(values <= -300)


def test_sp_noise_reads_a_3_db_pad(tmp_path):
    log = run_deck("sparam_noise_pad.sp", tmp_path)
    figures = {name: float(value) for name, value in FIGURE.findall(log)}
    assert figures["nf_db"] == pytest.approx(3.00, abs=0.05)
    assert figures["nfmin_db"] == pytest.approx(3.00, abs=0.05)
    assert figures["zopt_re_ohm"] == pytest.approx(50.0, rel=0.02)


# POWER-DOWN ISOLATION
def test_isolation_of_a_tee_pad_through_the_post_script(tmp_path):
    """A resistive tee of 10, 1 and 10 ohm, read at its greatest in band.

    By hand: 1 ohm parallel 60 ohm is 0.98361 ohm, the middle node takes 0.98361/60.98361 of the EMF,
    rfout 50/60 of that, and S21 = 2 V2/EMF = 0.026882, -31.41 dB.
    """
    freq = np.linspace(10e9, 13e9, 61)
    pad = np.tile(tee_pad(10.0, 1.0, 10.0), (len(freq), 1, 1))
    # a bump outside the band must not count
    pad[0, 1, 0] = pad[0, 0, 1] = 0.5
    write_s2p(tmp_path / "sparam_off.s2p", freq, pad)
    code, figures, stderr = run_post("sparam_off_post.py", tmp_path)
    assert code == 0, stderr
    s21 = 20 * np.log10(abs(tee_pad(10.0, 1.0, 10.0)[1, 0]))
    assert s21 == pytest.approx(-31.41, abs=0.01)
    assert figures["s21_off_max_db"] == pytest.approx(s21, abs=1e-3)
    assert figures["s12_off_max_db"] == pytest.approx(s21, abs=1e-3)
    assert figures["s11_off_max_db"] == pytest.approx(20 * np.log10(abs(tee_pad(10.0, 1.0, 10.0)[0, 0])), abs=1e-3)


def test_isolation_post_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "sparam_off.s2p").write_text("# Hz S RI R 50\n10.7e9 0.1 0 0.01 x 0.01 0 0.1 0\n")
    code, _, stderr = run_post("sparam_off_post.py", tmp_path)
    assert code != 0 and "sparam_off.s2p" in stderr
