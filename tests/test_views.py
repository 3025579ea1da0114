import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest
import skrf

from conftest import BENCHES, FIGURE, ROOT, abcd_to_s, ngspice_path, series, shunt, write_s2p
from fraku import MeasurementError
from fraku.noise_model import NoiseParameters
from fraku.views import (NoiseTable, cell_sources, describe_sources, read_noise_parameters, read_touchstone,
                         refer_to_t0, run_record, with_noise, write_touchstone)

_spec = importlib.util.spec_from_file_location("views_script", ROOT / "scripts" / "views.py")
views = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(views)

FREQ = np.linspace(10.7e9, 12.75e9, 83)
WIDE = np.linspace(0.1e9, 40e9, 400)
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
                                          "* lna_load\n* lna_pd\n* lna_pad\n")
    sources = cell_sources(tmp_path)
    assert describe_sources(sources) == ("lna_core is the extracted layout, while lna_load, lna_pd and lna_pad "
                                         "are schematics")
    (tmp_path / "cells.spice").write_text("* lna_core, extracted by Magic\n* lna_load, extracted by Magic\n"
                                          "* lna_pd, extracted by Magic\n* lna_pad\n")
    assert describe_sources(cell_sources(tmp_path)) == ("lna_core, lna_load and lna_pd are extracted layouts, "
                                                        "while lna_pad is a schematic")
    (tmp_path / "cells.spice").write_text("* lna_pad, extracted by the project\n* lna_pad\n* lna_core\n"
                                          "* lna_load\n* lna_pd\n")
    assert describe_sources(cell_sources(tmp_path)) == ("lna_pad is the extracted layout, while lna_core, "
                                                        "lna_load and lna_pd are schematics")
    (tmp_path / "cells.spice").write_text("* lna_core\n* lna_load\n* lna_pd\n* lna_pad\n")
    assert describe_sources(cell_sources(tmp_path)) == "lna_core, lna_load, lna_pd and lna_pad are schematics"
    (tmp_path / "cells.spice").write_text("* lna_core\n* lna_load\n* lna_pd\n")
    with pytest.raises(MeasurementError, match="lna_pad"):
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


# VIEWS FROM TWO BENCHES
TT = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
SLOW_HOT = {"name": "slow_hot", "process": "ss", "vdd": 1.65, "temp": 85, "res": "wcs", "cap": "wcs", "hbt": "wcs"}
NFMIN_DB = np.linspace(1.1, 1.5, len(FREQ))  # at the circuit temperature, as ngspice gives it
GAMMA_OPT = 0.2 * np.exp(1j * np.linspace(0.3, -0.9, len(FREQ)))
RN_OHM = np.linspace(9.0, 10.5, len(FREQ))
CELLS = """* The cells of bench {bench}
* lna_core, extracted by Magic
.subckt lna_core in e1 col iref vcb gnd
.ends lna_core

* lna_load
.subckt lna_load col rfout vcc gnd
xlc col vcc coil l=0.7n q={{qcoil}}
.ends lna_load

* lna_pd
.subckt lna_pd pd iref vcb vcc gnd
.ends lna_pd

* lna_pad
.subckt lna_pad rfin vcc gnd
.ends lna_pad
"""


def amplifier(freq):
    """A two-port with four unlike S-parameters that turn with frequency, so an order or scale slip shows."""
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3 * np.exp(-1j * freq / 7e9)
    s[:, 1, 0] = 4.0 * np.exp(-1j * freq / 3e9)
    s[:, 0, 1] = 0.02 * np.exp(1j * freq / 5e9)
    s[:, 1, 1] = 0.5 * np.exp(-1j * freq / 11e9)
    return s


def conditions(corner):
    passives = "".join(f", {key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner)
    return f"run at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def run_deck_text(corner, bench, q=10):
    """run.sp as signoff writes it: its corner line, the deck's netlist and the parameters."""
    sweep = {"sparam": ["sp lin 83 10.7g 12.75g 1", "wrs2p sparam.s2p"],
             "stability": ["sp lin 400 0.1g 40g", "wrs2p stability.s2p"],
             "sparam_off": ["sp lin 83 10.7g 12.75g 1", "wrs2p sparam_off.s2p", "sp lin 400 0.1g 40g",
                            "wrs2p sparam_off_wide.s2p"]}
    lines = [f"* {conditions(corner)}", ".lib /kit/cornerHBT.lib hbt_typ", f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    if bench == "stability":
        lines.append(f".param qcoil={q:g}")
    lines += [".include cells.spice", ".subckt fraku rfin rfout vcc iref pd gnd", "xlb rfin in coil l=0.8n q={qcoil}",
              "xle e1 gnd coil l=0.15n q={qcoil}", "xcore in e1 col iref vcb gnd lna_core",
              "xload col rfout vcc gnd lna_load", ".ends fraku", "xdut rfin rfout vcc iref pd 0 fraku"]
    if bench in ("sparam", "sparam_off"):
        lines.append(f".param qcoil={q:g}")
    lines += ["vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50",
              ".control", *sweep[bench], ".endc", ".end"]
    return "\n".join(lines) + "\n"


def isolated(freq):
    """The amplifier with its gain 40 dB down, as a unit in power-down."""
    s = amplifier(freq)
    s[:, 1, 0] *= 0.01
    return s


def write_run(spec, corner, name=None, deck_corner=None, q=10, wide=WIDE, scale=1.0, off_scale=1.0):
    """Run folders of the sparam and sparam_off benches and of the stability bench at coil Q q for one corner."""
    name = name or corner["name"]
    deck_corner = deck_corner or corner
    band = spec / "sparam" / name
    band.mkdir(parents=True, exist_ok=True)
    write_s2p(band / "sparam.s2p", FREQ, amplifier(FREQ))
    rows = zip(NFMIN_DB, GAMMA_OPT.real, GAMMA_OPT.imag, RN_OHM, np.full(len(FREQ), float(corner["temp"])))
    write_noise_file(band / "noise_parameters.dat", rows)
    (band / "run.sp").write_text(run_deck_text(corner, "sparam"))
    (band / "cells.spice").write_text(CELLS.format(bench="sparam"))

    folder = spec / "stability" / f"{name}_qcoil_{q:g}"
    folder.mkdir(parents=True, exist_ok=True)
    write_s2p(folder / "stability.s2p", wide, amplifier(wide) * scale)
    (folder / "run.sp").write_text(run_deck_text(deck_corner, "stability", q))
    (folder / "cells.spice").write_text(CELLS.format(bench="stability"))

    off = spec / "sparam_off" / name
    off.mkdir(parents=True, exist_ok=True)
    write_s2p(off / "sparam_off.s2p", FREQ, isolated(FREQ))
    write_s2p(off / "sparam_off_wide.s2p", wide, isolated(wide) * off_scale)
    (off / "run.sp").write_text(run_deck_text(deck_corner, "sparam_off"))
    (off / "cells.spice").write_text(CELLS.format(bench="sparam_off"))
    return folder


@pytest.fixture
def spec(tmp_path):
    """Run folders of tt with both coil Qs of the stability bench."""
    folder = tmp_path / "spec"
    write_run(folder, TT)
    write_run(folder, TT, q=30, scale=1.1)
    return folder


def test_view_holds_the_wide_sweep_and_the_band_noise(spec, tmp_path):
    path, _ = views.make_views(spec, tmp_path / "views", [TT])
    assert path.name == "fraku_tt.s2p"

    back = skrf.Network(str(path))
    assert back.f[0] == pytest.approx(0.1e9, rel=1e-9)
    assert back.f[-1] == pytest.approx(40e9, rel=1e-9)
    assert len(back.f) == len(WIDE) == 400
    assert np.allclose(back.s, amplifier(WIDE), rtol=1e-5, atol=1e-7)

    noise = back.interpolate(back.f_noise)
    assert len(noise.f) == len(FREQ)
    assert noise.f[0] >= 10.7e9 * (1 - 1e-9) and noise.f[-1] <= 12.75e9 * (1 + 1e-9)
    nfmin_db, rn = refer_to_t0(NFMIN_DB, RN_OHM, 300.15)
    assert np.allclose(noise.nfmin_db, nfmin_db, atol=1e-5)
    assert np.allclose(noise.g_opt, GAMMA_OPT, atol=1e-6)
    assert np.allclose(noise.rn, rn, rtol=1e-6)

    text = path.read_text()
    assert "S-parameters 0.1 to 40 GHz, 400 points, from the stability bench at coil Q 10" in text
    assert "noise parameters 10.7 to 12.75 GHz, 83 points, from the sparam bench at coil Q 10" in text
    assert "coils Lb, Le and Lc are lumped models with Q 10" in text
    assert "at the 21 frequencies they share" in text


def test_power_down_view_holds_the_wide_sweep_alone(spec, tmp_path):
    _, path = views.make_views(spec, tmp_path / "views", [TT])
    assert path.name == "fraku_off_tt.s2p"
    back = skrf.Network(str(path))
    assert not back.noisy
    assert len(back.f) == 400
    assert np.allclose(back.s, isolated(WIDE), rtol=1e-5, atol=1e-7)
    text = path.read_text()
    assert "pd high and the host's reference off" in text
    assert "the output is not an open in power-down" in text
    assert "from the sparam_off bench" in text and "at the 21 band frequencies" in text


def test_power_down_sweeps_that_disagree_fail(spec, tmp_path):
    write_run(spec, TT, off_scale=1.0 + 1e-5)
    with pytest.raises(MeasurementError, match="sparam_off_wide.s2p: S differs"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_missing_power_down_folder_fails(spec, tmp_path):
    shutil.rmtree(spec / "sparam_off" / "tt")
    with pytest.raises(MeasurementError, match="sparam_off/tt: run folder not found"):
        views.make_views(spec, tmp_path / "views", [TT])
    assert not (tmp_path / "views").exists()


def test_stability_run_of_another_corner_fails(spec, tmp_path):
    write_run(spec, TT, deck_corner=SLOW_HOT)
    with pytest.raises(MeasurementError, match=r"tt_qcoil_10/run\.sp: 'run at ss, 1\.65 V, 85 C, .*' is not corner tt"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_runs_of_one_corner_must_have_one_corner_line(spec, tmp_path):
    deck = spec / "stability" / "tt_qcoil_10" / "run.sp"
    deck.write_text(deck.read_text().replace("* run at tt, 1.8 V, 27 C", "* run at tt, 1.80 V, 27 C"))
    with pytest.raises(MeasurementError, match="different corners"):
        views.make_views(spec, tmp_path / "views", [TT])


@pytest.mark.parametrize("name, old, new, fragment", [
    ("cells.spice", "xlc col vcc coil l=0.7n", "xlc col vcc coil l=0.8n", r"cells\.spice differs"),
    ("run.sp", "xle e1 gnd coil l=0.15n", "xle e1 gnd coil l=0.2n", "netlists .* differ"),
    ("run.sp", ".param vdd=1.8", ".param vdd=1.9", r"differ in \.param \(vdd"),
])
def test_runs_of_two_circuits_fail(spec, tmp_path, name, old, new, fragment):
    path = spec / "stability" / "tt_qcoil_10" / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(MeasurementError, match=fragment):
        views.make_views(spec, tmp_path / "views", [TT])


@pytest.mark.parametrize("scale", [1.0 + 1e-5, 2.0])
def test_benches_that_disagree_in_band_fail(spec, tmp_path, scale):
    write_run(spec, TT, scale=scale)
    with pytest.raises(MeasurementError, match="not of one circuit"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_sweeps_without_a_shared_frequency_fail(spec, tmp_path):
    write_run(spec, TT, wide=np.linspace(0.1e9, 40e9, 401))
    with pytest.raises(MeasurementError, match="share no frequency"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_missing_qcoil_10_folder_fails(spec, tmp_path):
    shutil.rmtree(spec / "stability" / "tt_qcoil_10")
    with pytest.raises(MeasurementError, match="tt_qcoil_10: run folder not found"):
        views.make_views(spec, tmp_path / "views", [TT])
    assert not (tmp_path / "views").exists()


def test_missing_sparam_folder_fails(spec, tmp_path):
    shutil.rmtree(spec / "sparam" / "tt")
    with pytest.raises(MeasurementError, match="sparam/tt: run folder not found"):
        views.make_views(spec, tmp_path / "views", [TT])


@pytest.mark.parametrize("folder, name", [("stability/tt_qcoil_10", "stability.s2p"),
                                          ("stability/tt_qcoil_10", "run.sp"),
                                          ("stability/tt_qcoil_10", "cells.spice"),
                                          ("sparam/tt", "sparam.s2p"),
                                          ("sparam/tt", "noise_parameters.dat"),
                                          ("sparam_off/tt", "sparam_off_wide.s2p")])
def test_missing_file_fails(spec, tmp_path, folder, name):
    (spec / folder / name).unlink()
    with pytest.raises(MeasurementError, match=f"{name}: file not found"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_qcoil_10_folder_at_another_coil_q_fails(spec, tmp_path):
    deck = spec / "stability" / "tt_qcoil_10" / "run.sp"
    deck.write_text(deck.read_text().replace(".param qcoil=10", ".param qcoil=30"))
    with pytest.raises(MeasurementError, match="coil Q is 30, expected 10"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_stability_sweep_short_of_40_ghz_fails(spec, tmp_path):
    write_run(spec, TT, wide=np.linspace(0.1e9, 20e9, 200))
    with pytest.raises(MeasurementError, match="span 0.1 to 20 GHz, expected 0.1 to 40 GHz"):
        views.make_views(spec, tmp_path / "views", [TT])


def test_noise_block_beyond_the_s_parameters_fails():
    wide = skrf.Network(frequency=skrf.Frequency.from_f(WIDE[:100], unit="hz"), s=amplifier(WIDE[:100]), z0=50)
    table = NoiseTable(freq=FREQ, nfmin_db=NFMIN_DB, gamma_opt=GAMMA_OPT, rn=RN_OHM, temperature_k=300.15)
    with pytest.raises(MeasurementError, match="frequencies differ"):
        with_noise(wide, table)
