#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.constants import (BAND_HIGH_HZ, BAND_LOW_HZ, EDGE_TOLERANCE, STABILITY_HIGH_HZ,  # noqa: E402
                             STABILITY_LOW_HZ)
from fraku.errors import MeasurementError  # noqa: E402
from fraku.touchstone import read_network, read_s2p  # noqa: E402
from fraku.views import (SAME_S, cell_sources, check_agreement, check_same_circuit, describe_sources,  # noqa: E402
                         listed, noise_block, read_deck, read_noise_parameters, read_touchstone, run_record, shown,
                         span_text, with_noise, write_touchstone)

SPEC = ROOT / "build/signoff/fraku/spec"
LIMITS = ROOT / "signoff/fraku.limits.toml"
OUTPUT = ROOT / "views"
COIL_Q = 10  # the design's coil Q, the stability bench's CORNER_qcoil_10 run
CONDITIONS = re.compile(r"run at (\S+), (\S+) V, (\S+) C(.*)")


def corners():
    with LIMITS.open("rb") as file:
        return tomllib.load(file)["corner"]


# RUN FOLDERS
def check_corner(deck, corner):
    """signoff's corner line must give the corner's process, supply, temperature and passives."""
    path = deck.folder / "run.sp"
    match = CONDITIONS.fullmatch(deck.conditions)
    if match is None:
        raise MeasurementError(f"{path}: corner line {deck.conditions!r} cannot be read")
    process, vdd, temp, rest = match.groups()
    try:
        found = (process, float(vdd), float(temp))
    except ValueError:
        raise MeasurementError(f"{path}: corner line {deck.conditions!r} cannot be read") from None
    passives = {key: value for key, value in re.findall(r",\s*(res|cap|hbt) (\w+)", rest)}
    expected = {key: corner[key] for key in ("res", "cap", "hbt") if key in corner}
    if found != (corner["process"], float(corner["vdd"]), float(corner["temp"])) or passives != expected:
        raise MeasurementError(f"{path}: {deck.conditions!r} is not corner {corner['name']}")


def check_span(freq, low, high, what, source):
    if abs(freq[0] - low) > low * EDGE_TOLERANCE or abs(freq[-1] - high) > high * EDGE_TOLERANCE:
        raise MeasurementError(f"{source}: {what} span {span_text(freq)}, expected {span_text([low, high])}")


def prepare(spec, corner, record):
    name = corner["name"]
    band_folder = spec / "sparam" / name
    wide_folder = spec / "stability" / f"{name}_qcoil_{COIL_Q}"
    for folder in (band_folder, wide_folder):
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: run folder not found")

    # one corner, one circuit, the design's coil Q
    band_deck, wide_deck = read_deck(band_folder), read_deck(wide_folder)
    for deck in (band_deck, wide_deck):
        check_corner(deck, corner)
        if deck.coil_q != COIL_Q:
            raise MeasurementError(f"{deck.folder / 'run.sp'}: coil Q is {deck.coil_q:g}, expected {COIL_Q}")
    check_same_circuit(band_deck, wide_deck)

    band_path = band_folder / "sparam.s2p"
    wide_path = wide_folder / "stability.s2p"
    noise_path = band_folder / "noise_parameters.dat"
    band, wide = read_s2p(band_path), read_s2p(wide_path)
    table = read_noise_parameters(noise_path)
    if len(band.f) != len(table.freq) or not np.allclose(band.f, table.freq, rtol=EDGE_TOLERANCE, atol=0):
        raise MeasurementError(f"{noise_path}: frequencies differ from those of {band_path}")
    check_span(wide.f, STABILITY_LOW_HZ, STABILITY_HIGH_HZ, "S-parameters", wide_path)
    check_span(table.freq, BAND_LOW_HZ, BAND_HIGH_HZ, "noise parameters", noise_path)
    shared, _ = check_agreement(wide, band, str(wide_path), str(band_path))
    noisy = with_noise(wide, table, source=str(wide_path))

    coils = wide_deck.coils
    if not coils:
        raise MeasurementError(f"{wide_folder / 'run.sp'}: no coil instance in the netlist")
    comments = [
        "fraku, Ku-band LNA on IHP SG13G2: S-parameters and noise parameters",
        "written by scripts/views.py (make views)",
        *record,
        f"corner {name}, {wide_deck.conditions}",
        describe_sources(cell_sources(wide_folder)),
        f"coils {listed(coils)} are lumped models with Q {COIL_Q} at 11.7 GHz, inside the two-port",
        "port 1 is rfin, port 2 is rfout, both 50 ohm",
        f"S-parameters {span_text(wide.f)}, {len(wide.f)} points, from the stability bench at coil Q {COIL_Q} "
        f"({shown(wide_folder, ROOT)})",
        f"noise parameters {span_text(table.freq)}, {len(table.freq)} points, from the sparam bench at coil Q {COIL_Q} "
        f"({shown(band_folder, ROOT)}), in the block after the S-parameters",
        f"both benches give the same S-parameters, within {SAME_S:g}, at the {shared} frequencies they share",
        "noise parameters are referred to T0 = 290 K (ngspice gives them at the circuit temperature)",
    ]
    return noisy, table, comments


def prepare_off(spec, corner, record):
    """The power-down view: S-parameters alone, from the sparam_off bench's two sweeps."""
    folder = spec / "sparam_off" / corner["name"]
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: run folder not found")
    deck = read_deck(folder)
    check_corner(deck, corner)
    if deck.coil_q != COIL_Q:
        raise MeasurementError(f"{folder / 'run.sp'}: coil Q is {deck.coil_q:g}, expected {COIL_Q}")

    band_path, wide_path = folder / "sparam_off.s2p", folder / "sparam_off_wide.s2p"
    band, wide = read_s2p(band_path), read_s2p(wide_path)
    check_span(wide.f, STABILITY_LOW_HZ, STABILITY_HIGH_HZ, "S-parameters", wide_path)
    shared, _ = check_agreement(wide, band, str(wide_path), str(band_path))
    comments = [
        "fraku, Ku-band LNA on IHP SG13G2: S-parameters in power-down",
        "written by scripts/views.py (make views)",
        *record,
        f"corner {corner['name']}, {deck.conditions}",
        describe_sources(cell_sources(folder)),
        f"coils {listed(deck.coils)} are lumped models with Q {COIL_Q} at 11.7 GHz, inside the two-port",
        "pd high and the host's reference off; port 1 is rfin, port 2 is rfout, both 50 ohm",
        "the output is not an open in power-down: its tank and tap stay in place",
        f"S-parameters {span_text(wide.f)}, {len(wide.f)} points, from the sparam_off bench "
        f"({shown(folder, ROOT)}), which gives the same S within {SAME_S:g} at the {shared} band frequencies "
        f"it also sweeps",
    ]
    return wide, None, comments


def make_views(spec, output, corner_list):
    """Write the active and power-down views of every corner, read each back, and return their paths."""
    record = run_record(spec, ROOT)
    views = [(output / f"fraku_{corner['name']}.s2p", *prepare(spec, corner, record)) for corner in corner_list]
    views += [(output / f"fraku_off_{corner['name']}.s2p", *prepare_off(spec, corner, record))
              for corner in corner_list]

    output.mkdir(parents=True, exist_ok=True)
    for path, network, table, comments in views:
        write_touchstone(network, path, comments, noise=table is not None)

    # read back as a simulator would
    for path, network, table, _ in views:
        back = read_network(path) if table is None else read_touchstone(path)
        if len(back.f) != len(network.f) or not np.allclose(back.s, network.s, rtol=1e-6, atol=1e-9):
            raise MeasurementError(f"{path}: S-parameters read back differ from the bench")
        if table is None:
            continue
        written = noise_block(back)
        if len(written.freq) != len(table.freq) or not np.allclose(written.freq, table.freq, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: noise frequencies read back differ from the bench")
        if not np.allclose(written.nfmin_db, table.nfmin_db, atol=1e-5):
            raise MeasurementError(f"{path}: NFmin read back differs from the bench")
        if not np.allclose(written.gamma_opt, table.gamma_opt, atol=1e-6):
            raise MeasurementError(f"{path}: Gamma_opt read back differs from the bench")
        if not np.allclose(written.rn, table.rn, rtol=1e-6):
            raise MeasurementError(f"{path}: Rn read back differs from the bench")
    return [path for path, _, _, _ in views]


def main():
    parser = argparse.ArgumentParser(description="Touchstone views of fraku at every corner")
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC,
                        help="run folders <spec>/<bench>/<corner> (default build/signoff/fraku/spec)")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="folder for the views (default views)")
    arguments = parser.parse_args()

    try:
        for path in make_views(arguments.spec, arguments.output, corners()):
            print(shown(path, ROOT))
    except MeasurementError as error:
        sys.exit(f"views: {error}")


if __name__ == "__main__":
    main()
