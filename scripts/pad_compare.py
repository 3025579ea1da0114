#!/usr/bin/env python3
"""make pad-compare: NF, S11 and S21 with lna_pad in place and with it taken out of fraku.

The second tree is a copy of the project's files with the xpad line deleted from
circuits/fraku.spice and the drawn cells of build/gds linked in, so both run the same decks
on the same extracted cells. The table goes to build/pad_compare/table.md.
"""
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from bias_range import finish, run

from fraku.errors import MeasurementError
from fraku.source_pull import without_pad

ROOT = Path.cwd()
OUT = ROOT / "build" / "pad_compare"
CONFIG = "signoff/fraku.toml"
BENCHES = ["sparam", "noise"]

# table columns: heading, bench, figure, digits
COLUMNS = [
    ("NF max (dB)", "noise", "nf_max_db", 3),
    ("NF 11.7 GHz (dB)", "noise", "nf_11g7_db", 3),
    ("S11 max (dB)", "sparam", "s11_max_db", 2),
    ("S21 min (dB)", "sparam", "s21_min_db", 2),
]


def padless_tree():
    tree = OUT / "without_pad"
    shutil.rmtree(tree, ignore_errors=True)
    files = subprocess.run(["git", "ls-files"], capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(name, tree / name)
    (tree / "build").mkdir()
    os.symlink(ROOT / "build" / "gds", tree / "build" / "gds")

    top = tree / "circuits" / "fraku.spice"
    try:
        top.write_text(without_pad(top.read_text())[0])
    except MeasurementError as error:
        sys.exit(f"pad-compare: circuits/fraku.spice: {error}")
    return tree


def simulate(tree, state, corners):
    results, failures = {}, []
    for bench in BENCHES:
        results[bench], failed = run(bench, corners, CONFIG, OUT / state, cwd=tree)
        failures += failed
    return results, failures


def main():
    corners = [corner["name"] for corner in tomllib.loads(Path("signoff/fraku.limits.toml").read_text())["corner"]]
    OUT.mkdir(parents=True, exist_ok=True)
    runs = {"with pad": simulate(ROOT, "with_pad", corners), "without pad": simulate(padless_tree(), "without_pad", corners)}
    failures = [item for _, failed in runs.values() for item in failed]

    lines = ["# fraku with and without lna_pad", "", "Written by scripts/pad_compare.py (make pad-compare); do not edit.", "",
             "signoff sim of the sparam and noise benches on signoff/fraku.toml's cells, coil Q 10, "
             "once as built and once with the xpad line taken out of circuits/fraku.spice.", ""]
    lines.append("| corner | lna_pad | " + " | ".join(heading for heading, _, _, _ in COLUMNS) + " |")
    lines.append("|---" * (len(COLUMNS) + 2) + "|")
    for corner in corners:
        for state, (results, _) in runs.items():
            cells = []
            for heading, bench, figure, digits in COLUMNS:
                value = results[bench][corner].get(figure)
                if value is None:
                    cells.append("**FAILED**")
                    failures.append(f"{corner} {state}: {bench}.{figure} was not printed")
                else:
                    cells.append(f"{value:.{digits}f}")
            lines.append(f"| {corner} | {state.split()[0]} | " + " | ".join(cells) + " |")

    finish("pad-compare", OUT, lines, failures, logs=False)


if __name__ == "__main__":
    main()
