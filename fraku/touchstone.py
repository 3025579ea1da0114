import warnings
from pathlib import Path

import numpy as np
import skrf

from .band import check_axis
from .constants import Z0_OHM
from .errors import MeasurementError, read_text

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
COLUMNS = 9  # frequency and four complex pairs of a 2-port


def _options(fields, path, number):
    options = {"unit": "ghz", "parameter": "s", "format": "ma", "resistance": 50.0}
    words = [field.lower() for field in fields]
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            options["unit"] = word
        elif word in ("s", "y", "z", "g", "h"):
            options["parameter"] = word
        elif word in ("ri", "ma", "db"):
            options["format"] = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                options["resistance"] = float(words[index])
            except ValueError:
                raise MeasurementError(f"{path}: line {number}, reference {fields[index]!r} is not a number") from None
        else:
            raise MeasurementError(f"{path}: line {number}, unknown option {fields[index]!r}")
        index += 1
    return options


def _to_complex(first, second, layout):
    if layout == "ri":
        return first + 1j * second
    magnitude = first if layout == "ma" else 10.0 ** (first / 20.0)
    return magnitude * np.exp(1j * np.deg2rad(second))


def parse_s2p(path):
    """Frequencies (Hz) and S matrices, shaped (points, 2, 2), checked line by line."""
    path = Path(path)
    text = read_text(path)

    options = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            if options is not None:
                raise MeasurementError(f"{path}: line {number}, a second option line")
            if rows:
                raise MeasurementError(f"{path}: line {number}, option line after the data")
            options = _options(body[1:].split(), path, number)
            continue
        if body.startswith("["):
            raise MeasurementError(f"{path}: line {number}, Touchstone 2 keyword {body.split()[0]!r} is not supported")
        fields = body.split()
        if len(fields) != COLUMNS:
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, expected {COLUMNS}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {body[:60]!r}") from None
        rows.append(row)

    if options is None:
        raise MeasurementError(f"{path}: no option line (# Hz S RI R 50)")
    if options["parameter"] != "s":
        raise MeasurementError(f"{path}: holds {options['parameter'].upper()} parameters, not S")
    if not np.isclose(options["resistance"], Z0_OHM, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: reference is {options['resistance']:g} ohm, expected {Z0_OHM:g} ohm")
    if not rows:
        raise MeasurementError(f"{path}: no data lines")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a non-finite number")
    freq = check_axis(table[:, 0] * UNITS[options["unit"]], str(path))
    if freq[0] < 0:
        raise MeasurementError(f"{path}: negative frequency {freq[0]:g} Hz")

    # Touchstone 1 orders a 2-port as S11 S21 S12 S22
    pairs = _to_complex(table[:, 1::2], table[:, 2::2], options["format"])
    s = np.empty((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = pairs.T
    return freq, s


def read_network(path):
    """A 2-port Network as scikit-rf reads the file, with no checks of the project's own."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:  # scikit-rf raises many kinds on a bad file
        raise MeasurementError(f"{path}: scikit-rf cannot read it ({type(error).__name__}: {error})") from None
    if network.nports != 2:
        raise MeasurementError(f"{path}: scikit-rf reads {network.nports} ports")
    return network


def read_s2p(path, points=None):
    """A 2-port Touchstone file as a scikit-rf Network, after checks of its own.

    scikit-rf reads the file, and its result must agree with a strict parse of
    the same lines, because scikit-rf alone lets short or odd files through.
    Give points to also require that many frequencies.
    """
    path = Path(path)
    freq, s = parse_s2p(path)
    if points is not None and len(freq) != points:
        raise MeasurementError(f"{path}: {len(freq)} frequencies, expected {points}")
    if path.suffix.lower() != ".s2p":
        raise MeasurementError(f"{path}: a 2-port file must end in .s2p")

    network = read_network(path)
    if len(network.f) != len(freq) or not np.allclose(network.f, freq, rtol=1e-9, atol=0):
        raise MeasurementError(f"{path}: scikit-rf reads {len(network.f)} frequencies, the file holds {len(freq)}")
    if not np.allclose(network.s, s, rtol=1e-6, atol=1e-12):
        raise MeasurementError(f"{path}: scikit-rf reads other S-parameters than the file holds")
    if not np.allclose(network.z0, Z0_OHM):
        raise MeasurementError(f"{path}: scikit-rf reads a reference other than {Z0_OHM:g} ohm")
    return network
