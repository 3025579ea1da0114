import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# one BLAS thread here and in the post scripts, the cores are shared
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCHES = ROOT / "benches"
KIT = "ihp-sg13g2"

sys.path.insert(0, str(ROOT))

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


# NGSPICE
def ngspice_path():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, the deck tests cannot run")
    return path


def run_deck(name, folder, kit=False):
    """Run tests/cases/NAME in batch mode inside folder. Returns the log text."""
    folder = Path(folder)
    shutil.copy(CASES / name, folder / name)
    environment = dict(os.environ)
    if kit:
        root = os.environ.get("PDK_ROOT")
        if not root:
            pytest.fail("PDK_ROOT is not set, the kit test cannot run")
        spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            pytest.fail(f"{spiceinit} is missing")
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment["PDK"] = KIT
    done = subprocess.run([ngspice_path(), "-b", name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice exit code {done.returncode} on {name}:\n{log[-2000:]}"
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    assert not errors, f"ngspice reported errors on {name}: {errors[:3]}"
    return log


# SCRIPTS THAT PRINT FIGURES
def run_script(path, arguments=(), environment=None, timeout=120):
    """(exit code, figures, stderr) of a Python script run from the project root."""
    done = subprocess.run([sys.executable, str(path), *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=timeout)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        assert match, f"{Path(path).name} printed a line that is not `name = number`: {line!r}"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stderr


# POST SCRIPTS
def run_post(script, folder, environment=None):
    """(exit code, figures, stderr) of benches/SCRIPT run from the project root."""
    env = dict(os.environ) if environment is None else environment
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return run_script(BENCHES / script, environment=env)


def assert_fails(script, folder, fragment):
    code, figures, stderr = run_post(script, folder)
    assert code != 0, f"{script} passed on a bad input: {figures}"
    assert figures == {}, f"{script} printed figures on a bad input: {figures}"
    assert fragment in stderr, f"{script} gave no clear message naming {fragment!r}: {stderr!r}"


# NETWORKS BY HAND
def write_s2p(path, freq, s):
    """A Touchstone file laid out as ngspice wrs2p writes it."""
    lines = ["!2-port S-parameter file", "!Title: test network", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for point, matrix in zip(freq, s):
        values = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
        fields = [f"{point:.6e}"] + [f"{part:.6e}" for value in values for part in (value.real, value.imag)]
        lines.append(" " + "   ".join(fields) + "  ")
    Path(path).write_text("\n".join(lines) + "\n")


def series(impedance):
    return np.array([[1, impedance], [0, 1]], dtype=complex)


def shunt(impedance):
    return np.array([[1, 0], [1 / impedance, 1]], dtype=complex)


def abcd_to_s(abcd, z0=50.0):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    total = a + b / z0 + c * z0 + d
    return np.array([[(a + b / z0 - c * z0 - d) / total, 2 * (a * d - b * c) / total],
                     [2 / total, (-a + b / z0 - c * z0 + d) / total]])


def deck_resistor(name, resistor):
    """Value of one resistor card of a case deck."""
    for line in (CASES / name).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == resistor:
            return float(fields[3])
    raise AssertionError(f"{resistor} is not in {name}")


# HBT RECORDS
TOP_NETS = {"fraku": ["rfin", "rfout", "vccip", "iref", "pd", "0"], "fraku_sb": ["rfin", "rfout", "vccip", "pd", "0"]}


def hbt_record(folder, top="fraku", collector=1.2):
    """hbt.dat as the tran decks write it, every HBT terminal of top's circuits at 0 V and Q2's
    collector at collector volts. Returns the largest Vce that the record holds."""
    from fraku.netlist import HBT_MODELS, circuit_files, leaf_devices, read_subckts

    devices = leaf_devices(read_subckts(circuit_files(ROOT)), top, "xdut", TOP_NETS[top], HBT_MODELS)
    names = sorted({net for _, _, nets in devices for net in nets[:3] if net != "0"})
    if "xdut.xlna.col" not in names:
        pytest.fail("Q2's collector xdut.xlna.col is not among the HBT terminals")
    rows = [[step * 1e-9] + [collector if name == "xdut.xlna.col" else 0.0 for name in names] for step in range(3)]
    text = " ".join(["time"] + [f"v({name})" for name in names]) + "\n"
    text += "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n"
    (Path(folder) / "hbt.dat").write_text(text)
    return collector
