import math
import os

import numpy as np
import pytest

from conftest import BENCHES, CASES, ROOT, deck_resistor, ngspice_path, run_script
from fraku import MeasurementError, noise_factor
from fraku.constants import CENTER_HZ, T0_K, Z0_OHM
from fraku.noise_model import (SINGULAR_RATIO_MIN, NoiseParameters, coil_impedance, figure_through_coil, fit,
                               fit_sources, input_network)
from fraku.source_pull import (read_points, source_pull, source_pull_deck, spice_number, without_base_coil,
                               without_pad)

SERIES = "model_series.spice"
SECTION = "model_section.spice"
COIL_SHUNT = "model_coil_shunt.spice"
CENTRE_OHM = complex(50, 30)
HELD_OUT_OHM = complex(20, -15)  # negative reactance, so the source coil goes negative
LNA = NoiseParameters(rn=9.0, gu=0.8e-3, gc=1.4e-3, bc=12.8e-3)
BASE_COIL_H = 0.8e-9
BASE_COIL_OHM = 2 * math.pi * CENTER_HZ * BASE_COIL_H
SOURCES = np.array([50, 30 + 20j, 80 - 40j, 15 + 60j])


def db(factor):
    return 10 * np.log10(factor)


def defining_factor(parameters, zs):
    """F = 1 + (Gu + Rn abs(Ys + Yc)^2) / Gs, written out."""
    ys = 1 / np.asarray(zs, dtype=complex)
    yc = complex(parameters.gc, parameters.bc)
    return 1 + (parameters.gu + parameters.rn * np.abs(ys + yc) ** 2) / ys.real


def card_value(name, card):
    for line in (CASES / name).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == card:
            return spice_number(fields[3])
    raise AssertionError(f"{card} is not in {name}")


def pull(body_name, sources, folder, name):
    ngspice_path()
    body = (CASES / body_name).read_text()
    return source_pull(f"{body_name} source pull", body, sources, folder, name)


# SERIES RESISTOR IN NGSPICE
@pytest.fixture(scope="module")
def series_pull(tmp_path_factory):
    folder = tmp_path_factory.mktemp("series")
    sources = fit_sources(CENTRE_OHM)
    return folder, sources, pull(SERIES, sources, folder, "series.sp")


def test_series_resistor_is_pure_rn(series_pull):
    _, sources, factors = series_pull
    resistance = deck_resistor(SERIES, "rseries")
    assert factors == pytest.approx(1 + resistance / sources.real, rel=1e-5)

    parameters, _ = fit(sources, factors)
    assert parameters.rn == pytest.approx(resistance, rel=0.01)

    # A Gu or abs(Yc) of 1e-4/R would move F by at most 0.2 % of F - 1 at these sources.
    bound = 1e-4 / resistance
    assert abs(parameters.gu) < bound
    assert abs(parameters.yc) < bound


# RESISTIVE L-SECTION IN NGSPICE
def available_gain(zs, series_ohm, shunt_ohm):
    """Ga of a series impedance then a shunt resistor fed from zs, from the Thevenin source at the output."""
    total = zs + series_ohm + shunt_ohm
    output = shunt_ohm * (zs + series_ohm) / total
    return zs.real * abs(shunt_ohm / total) ** 2 / output.real


def test_section_at_t0_reads_inverse_available_gain(tmp_path):
    series_ohm = deck_resistor(SECTION, "rseries")
    shunt_ohm = deck_resistor(SECTION, "rshunt")
    sources = fit_sources(CENTRE_OHM)
    factors = pull(SECTION, sources, tmp_path, "fit.sp")
    expected = [1 / available_gain(zs, series_ohm, shunt_ohm) for zs in sources]
    assert factors == pytest.approx(expected, rel=1e-5)

    # Rn = Ra + Ra^2 / Rb, Yc = Ra / (Rb Rn) and Gu = 1 / Rb - Rn Gc^2
    parameters, _ = fit(sources, factors)
    rn = series_ohm + series_ohm ** 2 / shunt_ohm
    gc = series_ohm / (shunt_ohm * rn)
    assert parameters.rn == pytest.approx(rn, rel=1e-4)
    assert parameters.gc == pytest.approx(gc, rel=1e-4)
    assert parameters.gu == pytest.approx(1 / shunt_ohm - rn * gc ** 2, rel=1e-4)
    assert abs(parameters.bc) < 1e-4 / rn

    # held-out source
    expected_db = db(1 / available_gain(HELD_OUT_OHM, series_ohm, shunt_ohm))
    simulated_db = db(pull(SECTION, [HELD_OUT_OHM], tmp_path, "held_out.sp")[0])
    assert parameters.figure_db(HELD_OUT_OHM) == pytest.approx(expected_db, abs=0.01)
    assert simulated_db == pytest.approx(expected_db, abs=0.01)
    assert parameters.figure_db(HELD_OUT_OHM) == pytest.approx(simulated_db, abs=0.01)


# COIL THEN SHUNT RESISTOR IN NGSPICE
# Every resistive network reads the same at Zs and at its conjugate, so the sign of the
# source reactance shows only behind a reactive element.
def test_coil_then_shunt_resistor_sets_bc(tmp_path):
    reactance = 2 * math.pi * CENTER_HZ * card_value(COIL_SHUNT, "lseries")
    shunt_ohm = card_value(COIL_SHUNT, "rshunt")
    sources = fit_sources(CENTRE_OHM)
    factors = pull(COIL_SHUNT, sources, tmp_path, "fit.sp")
    expected = [1 / available_gain(zs, 1j * reactance, shunt_ohm) for zs in sources]
    assert factors == pytest.approx(expected, rel=1e-5)

    # Rn = X^2 / R and Yc = -j / X, with no uncorrelated part
    parameters, _ = fit(sources, factors)
    assert parameters.rn == pytest.approx(reactance ** 2 / shunt_ohm, rel=1e-4)
    assert parameters.bc == pytest.approx(-1 / reactance, rel=1e-4)
    assert abs(parameters.gc) < 1e-4 / parameters.rn
    assert abs(parameters.gu) < 1e-4 / parameters.rn

    expected_db = db(1 / available_gain(HELD_OUT_OHM, 1j * reactance, shunt_ohm))
    simulated_db = db(pull(COIL_SHUNT, [HELD_OUT_OHM], tmp_path, "held_out.sp")[0])
    assert parameters.figure_db(HELD_OUT_OHM) == pytest.approx(expected_db, abs=0.01)
    assert simulated_db == pytest.approx(expected_db, abs=0.01)


# FIT OF SYNTHETIC PARAMETERS
@pytest.mark.parametrize("order", ["forward", "reversed", "shuffled"])
def test_synthetic_parameters_come_back_in_any_order(order):
    sources = fit_sources(LNA.zopt)
    index = {"forward": np.arange(6), "reversed": np.arange(6)[::-1],
             "shuffled": np.random.default_rng(7).permutation(6)}[order]
    parameters, _ = fit(sources[index], defining_factor(LNA, sources[index]))
    for name in ("rn", "gu", "gc", "bc"):
        assert getattr(parameters, name) == pytest.approx(getattr(LNA, name), rel=1e-9), name


def test_points_on_one_circle_are_refused():
    sources = LNA.zopt + 0.4 * abs(LNA.zopt) * np.exp(2j * np.pi * np.arange(6) / 6)
    with pytest.raises(MeasurementError, match="singular value ratio"):
        fit(sources, defining_factor(LNA, sources))


def test_fit_points_are_accepted():
    sources = fit_sources(LNA.zopt)
    _, ratio = fit(sources, defining_factor(LNA, sources))
    assert ratio > SINGULAR_RATIO_MIN


# BAD FIT INPUTS
def replaced(values, index, value):
    values = np.array(values)
    values[index] = value
    return values


GOOD_SOURCES = fit_sources(LNA.zopt)
GOOD_FACTORS = defining_factor(LNA, GOOD_SOURCES)
BAD_FITS = {
    "three points": (GOOD_SOURCES[:3], GOOD_FACTORS[:3], "at least 4"),
    "nan": (GOOD_SOURCES, replaced(GOOD_FACTORS, 2, np.nan), "not a finite number"),
    "inf": (GOOD_SOURCES, replaced(GOOD_FACTORS, 2, np.inf), "not a finite number"),
    "below one": (GOOD_SOURCES, replaced(GOOD_FACTORS, 4, 0.98), "below 1"),
    "lengths": (GOOD_SOURCES, GOOD_FACTORS[:5], "6 sources against 5 noise factors"),
    "zero resistance": (replaced(GOOD_SOURCES, 1, 20j), GOOD_FACTORS, "no positive resistance"),
    "negative resistance": (replaced(GOOD_SOURCES, 1, -5 + 20j), GOOD_FACTORS, "no positive resistance"),
}


@pytest.mark.parametrize("case", sorted(BAD_FITS))
def test_bad_fit_input_fails(case):
    sources, factors, fragment = BAD_FITS[case]
    with pytest.raises(MeasurementError, match=fragment):
        fit(sources, factors)


def test_deck_refuses_a_source_without_resistance():
    with pytest.raises(MeasurementError, match="no positive resistance"):
        source_pull_deck("title", "", [50, -1 + 10j], "record.dat")


# BAD NOISE RECORDS
def damaged(series_pull, folder, change):
    lines = (series_pull[0] / "series.dat").read_text().splitlines()
    path = folder / "series.dat"
    path.write_text(change(lines) + "\n")
    return path


def with_line(lines, index, line):
    return "\n".join(lines[:index] + [line] + lines[index + 1:])


BAD_RECORDS = {
    "three columns": (lambda lines: with_line(lines, 2, lines[2] + " 1.0e-10"), "line 3 has 3 columns"),
    "text in a number": (lambda lines: with_line(lines, 1, lines[1].replace("e-", "x-")), "line 2 is not numeric"),
    "cut mid-line": (lambda lines: "\n".join(lines[:3] + [lines[3].split()[0]]), "line 4 has 1 columns"),
    "one line short": (lambda lines: "\n".join(lines[:5]), "5 lines against 6 runs"),
    "other frequency": (lambda lines: with_line(lines, 4, lines[4].replace("1.17", "1.07", 1)), "is not at"),
    "nan": (lambda lines: with_line(lines, 0, lines[0].split()[0] + " nan"), "non-finite"),
    "zero density": (lambda lines: with_line(lines, 5, lines[5].split()[0] + " 0.0"), "at or below zero"),
}


def test_good_record_reads(series_pull, tmp_path):
    _, sources, factors = series_pull
    path = damaged(series_pull, tmp_path, "\n".join)
    assert noise_factor(read_points(path, 6), sources.real) == pytest.approx(factors, rel=1e-12)


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_record_fails(case, series_pull, tmp_path):
    change, fragment = BAD_RECORDS[case]
    path = damaged(series_pull, tmp_path, change)
    with pytest.raises(MeasurementError, match=fragment):
        read_points(path, 6)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="series.dat: file not found"):
        read_points(tmp_path / "series.dat", 6)


# COIL Q
@pytest.mark.parametrize("temperature_k", [T0_K, 358.0])
def test_nf_rises_as_coil_q_falls(temperature_k):
    figures = [figure_through_coil(LNA, BASE_COIL_H, q, temperature_k) for q in (50, 30, 20, 10, 5)]
    assert np.all(np.diff(figures) > 0), figures


def test_lossless_coil_limit():
    lossless = db(defining_factor(LNA, Z0_OHM + 1j * BASE_COIL_OHM))
    assert figure_through_coil(LNA, BASE_COIL_H, 1e12, T0_K) == pytest.approx(lossless, abs=1e-6)
    assert figure_through_coil(LNA, BASE_COIL_H, 50, T0_K) > lossless + 0.05


def test_coil_impedance():
    assert coil_impedance(BASE_COIL_H, 10) == pytest.approx(complex(BASE_COIL_OHM / 10, BASE_COIL_OHM), rel=1e-12)


# OPTIMUM SOURCE AND CIRCLES
FMIN_DB = 1.0
ZOPT_OHM = complex(30, 40)
RN_OHM = 9.0


def from_optimum(fmin_db, zopt, rn):
    """The parameters of a given Fmin, Zopt and Rn."""
    yopt = 1 / zopt
    gc = (10 ** (fmin_db / 10) - 1) / (2 * rn) - yopt.real
    return NoiseParameters(rn=rn, gu=rn * (yopt.real ** 2 - gc ** 2), gc=gc, bc=-yopt.imag)


def test_optimum_of_synthetic_parameters():
    parameters = from_optimum(FMIN_DB, ZOPT_OHM, RN_OHM)
    assert parameters.fmin_db == pytest.approx(FMIN_DB, abs=1e-12)
    assert parameters.zopt == pytest.approx(ZOPT_OHM, rel=1e-12)
    assert parameters.rn == RN_OHM
    assert parameters.gamma_opt() == pytest.approx((ZOPT_OHM - 50) / (ZOPT_OHM + 50), rel=1e-12)

    # F = Fmin + Rn / Gs abs(Ys - Yopt)^2
    fmin, yopt = 10 ** (FMIN_DB / 10), 1 / ZOPT_OHM
    ys = 1 / SOURCES
    expected = fmin + RN_OHM / ys.real * np.abs(ys - yopt) ** 2
    assert parameters.factor(ys) == pytest.approx(expected, rel=1e-12)
    assert defining_factor(parameters, SOURCES) == pytest.approx(expected, rel=1e-12)


def test_lna_parameters_follow_their_optimum():
    ys = 1 / SOURCES
    expected = LNA.fmin + LNA.rn / ys.real * np.abs(ys - LNA.yopt) ** 2
    assert defining_factor(LNA, SOURCES) == pytest.approx(expected, rel=1e-12)
    assert LNA.factor(LNA.yopt) == pytest.approx(LNA.fmin, rel=1e-12)


@pytest.mark.parametrize("nf_db", [1.2, 2.0, 4.0])
def test_points_on_a_circle_read_its_nf(nf_db):
    centre, radius = LNA.circle(nf_db)
    gamma = centre + radius * np.exp(2j * np.pi * np.arange(8) / 8)
    zs = Z0_OHM * (1 + gamma) / (1 - gamma)
    assert db(defining_factor(LNA, zs)) == pytest.approx(nf_db, abs=1e-9)


def test_circle_below_fmin_fails():
    with pytest.raises(MeasurementError, match="below NFmin"):
        LNA.circle(LNA.fmin_db - 0.1)


# SERIES IMPEDANCE IN FRONT
@pytest.mark.parametrize("temperature_k", [T0_K, 373.15])
def test_series_impedance_in_front(temperature_k):
    impedance = complex(6, 25)
    behind = LNA.behind_series(impedance, temperature_k)
    rs, r = SOURCES.real, impedance.real

    # F = 1 + (T/T0) R/Rs + (F2(Zs + Z) - 1)(Rs + R)/Rs
    expected = 1 + temperature_k / T0_K * r / rs + (defining_factor(LNA, SOURCES + impedance) - 1) * (rs + r) / rs
    assert behind.factor(1 / SOURCES) == pytest.approx(expected, rel=1e-12)


# SHUNT ADMITTANCE ACROSS THE INPUT
@pytest.mark.parametrize("temperature_k", [T0_K, 373.15])
def test_shunt_admittance_in_front(temperature_k):
    admittance = complex(5e-5, 3.9e-3)
    behind = LNA.behind_shunt(admittance, temperature_k)
    ys = 1 / SOURCES
    gs, g = ys.real, admittance.real

    # F = 1 + (T/T0) G/Gs + (F2(Ys + Y) - 1)(Gs + G)/Gs, the dual of the series case
    expected = 1 + temperature_k / T0_K * g / gs + (defining_factor(LNA, 1 / (ys + admittance)) - 1) * (gs + g) / gs
    assert behind.factor(ys) == pytest.approx(expected, rel=1e-12)


def test_lossless_shunt_shifts_yopt():
    behind = LNA.behind_shunt(3.9e-3j, 358.0)
    assert behind.yopt == pytest.approx(LNA.yopt - 3.9e-3j, rel=1e-12)
    assert behind.fmin == pytest.approx(LNA.fmin, rel=1e-12)


def test_input_network_puts_the_pad_ahead_of_the_coil():
    pad = complex(5e-5, 3.9e-3)
    coil = coil_impedance(BASE_COIL_H, 10.0)
    network = input_network(LNA, BASE_COIL_H, 10.0, 358.0, pad)
    expected = LNA.behind_series(coil, 358.0).behind_shunt(pad, 358.0)
    assert network.factor(1 / SOURCES) == pytest.approx(expected.factor(1 / SOURCES), rel=1e-12)
    assert figure_through_coil(LNA, BASE_COIL_H, 10.0, 358.0, pad=pad) == pytest.approx(
        float(expected.figure_db(Z0_OHM)), abs=1e-12)


def test_lossless_reactance_shifts_zopt():
    behind = LNA.behind_series(1j * BASE_COIL_OHM, 358.0)
    assert behind.zopt == pytest.approx(LNA.zopt - 1j * BASE_COIL_OHM, rel=1e-12)
    assert behind.fmin == pytest.approx(LNA.fmin, rel=1e-12)

    # A series reactance keeps Gn = Rn abs(Yopt)^2, not Rn, because in impedance form
    # F = Fmin + Gn abs(Zs - Zopt)^2 / Rs. Rn itself falls here from 9 to about 3.4 ohm.
    assert behind.rn * abs(behind.yopt) ** 2 == pytest.approx(LNA.rn * abs(LNA.yopt) ** 2, rel=1e-12)
    assert behind.factor(1 / SOURCES) == pytest.approx(defining_factor(LNA, SOURCES + 1j * BASE_COIL_OHM),
                                                       rel=1e-12)


# BASE COIL AND SPICE NUMBERS
def test_base_coil_taken_out_of_the_body():
    text = (ROOT / "circuits" / "fraku.spice").read_text()
    stripped, inductance = without_base_coil(text)
    assert inductance == pytest.approx(0.9e-9, rel=1e-12)

    header = next(line for line in text.splitlines() if line.startswith(".subckt fraku_lna"))
    ports = header.split()[2:]
    assert "rfin" in ports
    ports[ports.index("rfin")] = "in"
    kept = [" ".join([".subckt", "fraku_lna", *ports]) if line == header else line
            for line in text.splitlines() if line.split()[:1] != ["xlb"]]
    assert stripped.splitlines() == kept


def test_pad_taken_out_of_the_body():
    text = (ROOT / "circuits" / "fraku.spice").read_text()
    stripped, instance = without_pad(text)
    assert instance.split()[:2] == ["xpad", "rfin"]
    assert instance.split()[-1] == "lna_pad"
    assert stripped.splitlines() == [line for line in text.splitlines() if line.split()[:1] != ["xpad"]]


PADDED = """\
.subckt fraku_lna rfin rfout vcc gnd
xpad rfin vcc gnd lna_pad
xlb rfin in coil l=1.2n q=10
xcore in rfout gnd core
.ends fraku_lna
"""


def test_pad_and_coil_taken_out_of_a_small_text():
    padless, instance = without_pad(PADDED)
    stripped, inductance = without_base_coil(padless)
    assert instance == "xpad rfin vcc gnd lna_pad"
    assert stripped == ".subckt fraku_lna in rfout vcc gnd\nxcore in rfout gnd core\n.ends fraku_lna\n"


@pytest.mark.parametrize("text, fragment", [
    (PADDED.replace("xpad rfin", "xpad mid"), "does not start on a port"),
    (PADDED.replace("xlb rfin", "xlb rfout"), "the base coil starts on rfout"),
    (PADDED.replace("xpad", "xpa"), "input pad xpad in fraku_lna, found 0"),
])
def test_bad_pad_fails(text, fragment):
    with pytest.raises(MeasurementError, match=fragment):
        without_pad(text)


SMALL = """\
.subckt fraku_lna rfin rfout gnd
xlb rfin in coil l=1.2n q=10
xcore in rfout gnd core
.ends fraku_lna
"""


def test_base_coil_taken_out_of_a_small_text():
    stripped, inductance = without_base_coil(SMALL)
    assert inductance == pytest.approx(1.2e-9, rel=1e-12)
    assert stripped == ".subckt fraku_lna in rfout gnd\nxcore in rfout gnd core\n.ends fraku_lna\n"


BAD_TEXTS = {
    "no fraku": (SMALL.replace("fraku", "amp"), "one .subckt fraku_lna, found 0"),
    "two coils": (SMALL.replace("xcore", "xlb rfin in coil l=1n q=10\nxcore"), "base coil xlb in fraku_lna, found 2"),
    "no coil": (SMALL.replace("xlb", "xla"), "base coil xlb in fraku_lna, found 0"),
    "no inductance": (SMALL.replace("l=1.2n ", ""), "gives no l="),
    "not on a port": (SMALL.replace("xlb rfin", "xlb mid"), "does not start on a port"),
}


@pytest.mark.parametrize("case", sorted(BAD_TEXTS))
def test_bad_text_fails(case):
    text, fragment = BAD_TEXTS[case]
    with pytest.raises(MeasurementError, match=fragment):
        without_base_coil(text)


@pytest.mark.parametrize("text, value", [("0.8n", 0.8e-9), ("5meg", 5e6), ("1e-9", 1e-9), ("2.5k", 2.5e3),
                                         ("1m", 1e-3), ("4.7pF", 4.7e-12), ("5MEG", 5e6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "abc", "1.2.3", "{qcoil}", "0.8 n", "k5"])
def test_garbage_is_not_a_spice_number(text):
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        spice_number(text)


# BENCH SCRIPT
def bench_environment(**values):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(values)
    return environment


def test_model_bench_without_run_folder_fails(tmp_path):
    environment = bench_environment(SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                                    SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"),
                                    SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    code, figures, stderr = run_script(BENCHES / "model.py", environment=environment)
    assert code != 0 and figures == {}
    assert "SIGNOFF_DIR is not set" in stderr


def test_model_bench_without_header_fails(tmp_path):
    environment = bench_environment(SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"),
                                    SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    code, figures, stderr = run_script(BENCHES / "model.py", environment=environment)
    assert code != 0 and figures == {}
    assert "SIGNOFF_HEADER is not set" in stderr
    assert list(tmp_path.iterdir()) == []
