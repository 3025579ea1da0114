#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.errors import MeasurementError, read_text  # noqa: E402
from fraku.touchstone import read_s2p  # noqa: E402
from fraku.views import (cell_sources, describe_sources, read_noise_parameters, read_touchstone,  # noqa: E402
                         run_record, shown, with_noise, write_touchstone)

SPEC = ROOT / "build/signoff/fraku/spec"
LIMITS = ROOT / "signoff/fraku.limits.toml"
OUTPUT = ROOT / "views"


def corners():
    with LIMITS.open("rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


def deck_facts(folder):
    """signoff's corner line at the top of run.sp, and the coil Q the deck ran with."""
    path = folder / "run.sp"
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("* run at "):
        raise MeasurementError(f"{path}: first line is not signoff's corner line")
    q = re.search(r"^\.param\s+qcoil\s*=\s*(\S+)\s*$", "\n".join(lines), re.M | re.I)
    if q is None:
        raise MeasurementError(f"{path}: no .param qcoil line")
    return lines[0][2:], q[1]


def prepare(spec, corner, record):
    folder = spec / "sparam" / corner
    network = read_s2p(folder / "sparam.s2p")
    table = read_noise_parameters(folder / "noise_parameters.dat")
    noisy = with_noise(network, table, source=str(folder))
    conditions, q = deck_facts(folder)

    comments = [
        "fraku, Ku-band LNA on IHP SG13G2: S-parameters and noise parameters",
        "written by scripts/views.py (make views) from the sparam bench",
        *record,
        f"bench folder {shown(folder, ROOT)}",
        f"corner {corner}, {conditions}",
        f"{describe_sources(cell_sources(folder))}",
        f"coils Lb, Le and Lc are lumped models with Q {q} at 11.7 GHz, inside the two-port",
        "port 1 is rfin, port 2 is rfout, both 50 ohm",
        "noise parameters are referred to T0 = 290 K (ngspice gives them at the circuit temperature)",
    ]
    return OUTPUT / f"fraku_{corner}.s2p", noisy, comments


def main():
    parser = argparse.ArgumentParser(description="Touchstone views of fraku at every corner")
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC,
                        help="run folders <spec>/<bench>/<corner> (default build/signoff/fraku/spec)")
    spec = parser.parse_args().spec

    try:
        record = run_record(spec, ROOT)
        views = [prepare(spec, corner, record) for corner in corners()]

        OUTPUT.mkdir(exist_ok=True)
        for path, network, comments in views:
            write_touchstone(network, path, comments)

        # read back as a simulator would
        for path, network, _ in views:
            back = read_touchstone(path)
            if len(back.f) != len(network.f) or not np.allclose(back.s, network.s, rtol=1e-6, atol=1e-9):
                raise MeasurementError(f"{path}: S-parameters read back differ from the bench")
            if not np.allclose(back.nfmin_db, network.nfmin_db, atol=1e-5):
                raise MeasurementError(f"{path}: NFmin read back differs from the bench")
            print(shown(path, ROOT))
    except MeasurementError as error:
        sys.exit(f"views: {error}")


if __name__ == "__main__":
    main()
