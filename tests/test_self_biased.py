import numpy as np
import pytest

from conftest import assert_fails, hbt_record, run_post
from fraku.constants import BOLTZMANN, T0_K

# RECORDS BY HAND
# A power-down from the start, release at 20 ns, Ic1 rising with a 10 ns time constant, a tone
# from 120 ns and pd asserted again at 150 ns.
RELEASE, TONE, ASSERT, END = 20e-9, 120e-9, 150e-9, 170e-9
FINAL = 5.5e-3


def write_columns(path, time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table, fmt="%.12e")


def bias_record(folder, pd_high=1.8, tau=10e-9, vce1_bump=0.0):
    time = np.linspace(0, END, 34001)
    on = (time >= RELEASE) & (time < ASSERT)
    ic1 = np.where(on, FINAL * (1 - np.exp(-(time - RELEASE) / tau)), 0.0)
    pd = np.where(on, 0.0, pd_high)
    ivcc = np.where(on, 7e-3, 3e-6)
    vce_ref = np.where(on, 0.87, 0.0)
    vce1 = np.where(on, 1.0, 0.9) + vce1_bump * np.exp(-((time - 30e-9) / 2e-9) ** 2)
    vce2 = np.where(on, 0.8, 1.1)
    write_columns(folder / "bias.dat", time, [ic1, ivcc, pd, vce_ref, vce1, vce2])
    hbt_record(folder, "fraku_sb")


def tone_record(folder, gain=5.0):
    time = np.linspace(0, END, 200001)
    emf = np.where(time >= TONE, 0.01 * np.sin(2 * np.pi * 11.7e9 * (time - TONE)), 0.0)
    # the output holds the tone at gain/2 times the EMF until pd is asserted, then a larger
    # spurious tone, which the gain must not read
    output = np.where(time < ASSERT, gain / 2 * emf, 3.0 * emf)
    write_columns(folder / "tran.dat", time, [output, emf])


# TRAN_SB
def test_tran_sb_reads_a_known_record(tmp_path):
    bias_record(tmp_path, vce1_bump=0.3)
    tone_record(tmp_path, gain=5.0)
    code, figures, stderr = run_post("tran_sb_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["gain_db"] == pytest.approx(20 * np.log10(5.0), abs=0.01)
    assert figures["pd_current_ua"] == pytest.approx(3.0, rel=1e-3)
    # the final value is read 95 ns after the release, still 4e-5 short, which moves the 1% edge by 0.04 ns
    assert figures["wake_ns"] == pytest.approx(10 * np.log(100), abs=0.08)
    assert figures["half_ic1_ns"] == pytest.approx(10 * np.log(2), abs=0.02)
    assert figures["vce1_wake_max_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vce2_max_v"] == pytest.approx(1.1)
    assert figures["vce_ref_wake_max_v"] == pytest.approx(0.87)
    assert figures["vce1_on_min_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["vce2_on_min_v"] == pytest.approx(0.8)


def test_tran_sb_needs_power_down_at_the_start(tmp_path):
    bias_record(tmp_path)
    tone_record(tmp_path)
    data = np.loadtxt(tmp_path / "bias.dat")
    data[:, 5] = np.where(data[:, 0] < 5e-9, 0.0, data[:, 5])
    np.savetxt(tmp_path / "bias.dat", data, fmt="%.12e")
    assert_fails("tran_sb_post.py", tmp_path, "pd high at the start")


def test_tran_sb_without_wake_up_gives_gain_and_leaves_the_wake_out(tmp_path):
    bias_record(tmp_path, tau=1e-3)
    tone_record(tmp_path, gain=0.01)
    code, figures, stderr = run_post("tran_sb_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["gain_db"] == pytest.approx(-40.0, abs=0.01)
    assert "never woke" in stderr
    for name in ("wake_ns", "half_ic1_ns", "vce1_on_wake_max_v", "vce1_on_min_v", "vce2_on_min_v"):
        assert name not in figures


def test_tran_sb_still_rising_at_the_tone_fails(tmp_path):
    bias_record(tmp_path, tau=200e-9)
    tone_record(tmp_path)
    assert_fails("tran_sb_post.py", tmp_path, "never settles")


def test_tran_sb_missing_tone_fails(tmp_path):
    bias_record(tmp_path)
    assert_fails("tran_sb_post.py", tmp_path, "tran.dat")


# NOISE_SB
def write_noise(path, freq, nf_db):
    factor = 10 ** (np.asarray(nf_db) / 10)
    inoise = np.sqrt((factor - 1) * 4 * BOLTZMANN * T0_K * 50.0)
    np.savetxt(path, np.column_stack([freq, inoise]), fmt="%.12e")


def test_noise_sb_penalty_is_the_largest_difference_at_one_frequency(tmp_path):
    freq = np.linspace(10.7e9, 12.75e9, 83)
    host = np.linspace(1.5, 2.0, 83)
    self_biased = host + np.where(np.arange(83) == 40, 0.03, 0.01)
    write_noise(tmp_path / "noise_sb.dat", freq, self_biased)
    write_noise(tmp_path / "noise_host.dat", freq, host)
    code, figures, stderr = run_post("noise_sb_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["nf_sb_penalty_db"] == pytest.approx(0.03, abs=1e-6)
    assert figures["nf_sb_max_db"] == pytest.approx(2.01, abs=1e-6)
    assert figures["nf_host_max_db"] == pytest.approx(2.0, abs=1e-6)


def test_noise_sb_penalty_of_a_quieter_mode_is_its_magnitude(tmp_path):
    freq = np.linspace(10.7e9, 12.75e9, 83)
    host = np.full(83, 1.8)
    write_noise(tmp_path / "noise_sb.dat", freq, host - 0.02)
    write_noise(tmp_path / "noise_host.dat", freq, host)
    code, figures, stderr = run_post("noise_sb_post.py", tmp_path)
    assert code == 0, stderr
    assert figures["nf_sb_penalty_db"] == pytest.approx(0.02, abs=1e-6)


def test_noise_sb_runs_at_different_frequencies_fail(tmp_path):
    freq = np.linspace(10.7e9, 12.75e9, 83)
    write_noise(tmp_path / "noise_sb.dat", freq, np.full(83, 1.8))
    write_noise(tmp_path / "noise_host.dat", freq * 1.01, np.full(83, 1.8))
    assert_fails("noise_sb_post.py", tmp_path, "different frequencies")


def test_noise_sb_missing_host_run_fails(tmp_path):
    freq = np.linspace(10.7e9, 12.75e9, 83)
    write_noise(tmp_path / "noise_sb.dat", freq, np.full(83, 1.8))
    assert_fails("noise_sb_post.py", tmp_path, "noise_host.dat")
