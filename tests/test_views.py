import math
import subprocess

import numpy as np
import pytest
import skrf

from conftest import BENCHES, FIGURE, abcd_to_s, ngspice_path, series, shunt
from fraku import MeasurementError
from fraku.noise_model import NoiseParameters
from fraku.views import (NoiseTable, cell_sources, describe_sources, read_noise_parameters, read_touchstone,
                         refer_to_t0, run_record, with_noise, write_touchstone)

FREQ = np.linspace(10.7e9, 12.75e9, 83)
SERIES_OHM = 20.0
SHUNT_OHM = 100.0


def pad_network():
    s = abcd_to_s(series(SERIES_OHM) @ shunt(SHUNT_OHM))
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=np.tile(s, (len(FREQ), 1, 1)), z0=50)


def pad_noise(temperature_k):
    """Noise parameters of the series and shunt resistor pad at temperature_k, referred to T0."""
    rs, rp = SERIES_OHM, SHUNT_OHM
    correlation = np.array([[rs + rs ** 2 / rp, rs / rp], [rs / rp, 1 / rp]], dtype=complex)
    return NoiseParameters.from_correlation(correlation * temperature_k / 290.0)


def write_noise_file(path, rows):
    path.write_text("".join(" ".join(f" {f:.10e} {value:.10e}" for value in row) + "\n"
                            for f, row in zip(FREQ, rows)))


# TOUCHSTONE WITH NOISE
def test_noise_block_reads_back(tmp_path):
    nfmin_db = np.linspace(1.1, 1.4, len(FREQ))
    gamma_opt = 0.2 * np.exp(1j * np.linspace(0.3, -0.9, len(FREQ)))
    rn = np.linspace(9.0, 10.5, len(FREQ))
    table = NoiseTable(freq=FREQ, nfmin_db=nfmin_db, gamma_opt=gamma_opt, rn=rn, temperature_k=300.15)
    path = tmp_path / "pad.s2p"
    write_touchstone(with_noise(pad_network(), table), path, ["known pad"])

    back = skrf.Network(str(path))
    assert back.noisy
    assert np.allclose(back.f_noise.f, FREQ, rtol=1e-9)
    assert np.allclose(back.nfmin_db, nfmin_db, atol=1e-6)
    assert np.allclose(back.g_opt, gamma_opt, atol=1e-6)
    assert np.allclose(back.rn, rn, rtol=1e-7)
    assert np.allclose(back.s, pad_network().s, atol=1e-7)
    assert "! known pad" in path.read_text()


def test_file_without_noise_block_fails(tmp_path):
    path = tmp_path / "plain.s2p"
    pad_network().write_touchstone(str(path))
    with pytest.raises(MeasurementError, match="no noise-parameter block"):
        read_touchstone(path)


def test_frequencies_must_agree():
    table = NoiseTable(freq=FREQ * 1.01, nfmin_db=np.ones(len(FREQ)), gamma_opt=np.zeros(len(FREQ)),
                       rn=np.ones(len(FREQ)), temperature_k=300.0)
    with pytest.raises(MeasurementError, match="frequencies differ"):
        with_noise(pad_network(), table)


# NOISE-PARAMETER FILE
def test_circuit_temperature_is_moved_to_t0():
    nfmin_db, rn = refer_to_t0(10 * math.log10(2.0), 24.0, 580.0)
    assert nfmin_db == pytest.approx(10 * math.log10(3.0), abs=1e-12)
    assert rn == pytest.approx(48.0, rel=1e-12)


def test_bench_lines_give_pad_noise_parameters(tmp_path):
    """The noise-parameter lines of benches/sparam.sp on a resistor pad at 400 K."""
    lines = (BENCHES / "sparam.sp").read_text().splitlines()
    start = lines.index("* NOISE PARAMETERS")
    end = next(index for index, line in enumerate(lines) if line.startswith('echo "nfmin_db'))
    deck = "\n".join(["resistor pad, noise parameters", ".temp 126.85",
                      f"rs p1 p2 {SERIES_OHM:g}", f"rp p2 0 {SHUNT_OHM:g}",
                      "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50",
                      ".control", "sp lin 83 10.7g 12.75g 1", *lines[start:end + 1], ".endc", ".end", ""])
    (tmp_path / "pad.sp").write_text(deck)
    done = subprocess.run([ngspice_path(), "-b", "pad.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    table = read_noise_parameters(tmp_path / "noise_parameters.dat")
    expected = pad_noise(400.0)
    assert table.temperature_k == pytest.approx(400.0)
    assert np.allclose(table.rn, expected.rn, rtol=1e-6)
    assert np.allclose(table.nfmin_db, expected.fmin_db, atol=1e-5)
    assert np.allclose(table.gamma_opt, expected.gamma_opt(), atol=1e-6)
    printed = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    assert printed["nfmin_db"] == pytest.approx(expected.fmin_db, abs=1e-5)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_noise_parameters(tmp_path / "noise_parameters.dat")


def test_truncated_noise_file_fails(tmp_path):
    path = tmp_path / "noise_parameters.dat"
    write_noise_file(path, [(1.2, 0.1, 0.0, 9.0, 27.0)] * len(FREQ))
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="columns"):
        read_noise_parameters(path)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise_parameters.dat"
    write_noise_file(path, [(1.2, 0.1, 0.0, 9.0, 27.0)] * len(FREQ))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not numeric"):
        read_noise_parameters(path)


@pytest.mark.parametrize("row, fragment", [((1.2, 1.0, 0.2, 9.0, 27.0), "SOpt"),
                                           ((1.2, 0.1, 0.0, -9.0, 27.0), "Rn"),
                                           ((-0.5, 0.1, 0.0, 9.0, 27.0), "NFmin")])
def test_impossible_noise_parameters_fail(tmp_path, row, fragment):
    path = tmp_path / "noise_parameters.dat"
    write_noise_file(path, [row] * len(FREQ))
    with pytest.raises(MeasurementError, match=fragment):
        read_noise_parameters(path)


# RUN RECORD
def test_cell_sources(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench sparam\n* lna_core, extracted by Magic\n"
                                          "* lna_load\n* lna_pd\n")
    sources = cell_sources(tmp_path)
    assert describe_sources(sources) == "lna_core is the extracted layout, while lna_load and lna_pd are schematics"
    (tmp_path / "cells.spice").write_text("* lna_core\n* lna_load\n")
    with pytest.raises(MeasurementError, match="lna_pd"):
        cell_sources(tmp_path)


def test_run_record_names_the_report(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    assert run_record(spec, tmp_path) == ["run folder spec"]
    (tmp_path / "report.json").write_text('{"verdict": "OPEN", "version": "1.6c"}')
    assert run_record(spec, tmp_path)[1] == "report report.json: SIGNOFF OPEN, signoff 1.6c"
    (tmp_path / "report.json").write_text('{"verdict": "OPEN"')
    with pytest.raises(MeasurementError, match="not a signoff report"):
        run_record(spec, tmp_path)
