import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .constants import CENTER_HZ
from .errors import MeasurementError, read_text
from .noise import noise_factor

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def spice_number(text):
    """Value of a SPICE number such as 0.8n, 5.5meg or 1e-9."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


# TOP LEVEL WITHOUT THE INPUT NETWORK
BODY = "fraku_lna"  # the subcircuit that holds the pad and the coils in both modes


def fraku_body(text):
    """Lines of text, the index of the .subckt fraku_lna line and of its .ends."""
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{BODY}\s", line, re.I)]
    if len(header) != 1:
        raise MeasurementError(f"expected one .subckt {BODY}, found {len(header)}")
    ends = next((index for index in range(header[0], len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)),
                None)
    if ends is None:
        raise MeasurementError(f"the {BODY} subcircuit has no .ends")
    return lines, header[0], ends


def instance_line(lines, header, ends, name, what):
    found = [index for index in range(header + 1, ends) if lines[index].lower().split()[:1] == [name]]
    if len(found) != 1:
        raise MeasurementError(f"expected one {what} {name} in {BODY}, found {len(found)}")
    return found[0]


def without_base_coil(text, coil="xlb"):
    """The fraku_lna subcircuit with its base coil taken out, and the coil's inductance.

    The port that fed the coil now lands on the node behind it, so a deck that drives rfin
    presents its source at the core's input.
    """
    lines, header, ends = fraku_body(text)
    ports = lines[header].split()[2:]
    found = instance_line(lines, header, ends, coil, "base coil")
    fields = lines[found].split()
    outer, inner = fields[1], fields[2]
    if outer not in ports:
        raise MeasurementError(f"base coil {coil} does not start on a port of {BODY} ({outer})")
    values = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
    if "l" not in values:
        raise MeasurementError(f"base coil {coil} gives no l=")
    inductance = spice_number(values["l"])

    ports[ports.index(outer)] = inner
    lines[header] = " ".join(lines[header].split()[:2] + ports)
    del lines[found]
    return "\n".join(lines) + "\n", inductance


def without_pad(text, pad="xpad", coil="xlb"):
    """The fraku_lna subcircuit with its input pad taken out, and the pad's instance line.

    The pad must sit on the port that feeds the base coil, so taking both out leaves the core's
    input on that port.
    """
    lines, header, ends = fraku_body(text)
    ports = lines[header].split()[2:]
    found = instance_line(lines, header, ends, pad, "input pad")
    fields = lines[found].split()
    if len(fields) < 3 or fields[1] not in ports:
        raise MeasurementError(f"input pad {pad} does not start on a port of {BODY}")
    start = lines[instance_line(lines, header, ends, coil, "base coil")].split()[1]
    if start != fields[1]:
        raise MeasurementError(f"input pad {pad} is on {fields[1]}, the base coil starts on {start}")
    del lines[found]
    return "\n".join(lines) + "\n", " ".join(fields)


# DECK
def source_pull_deck(title, body, sources, record, frequency=CENTER_HZ):
    """An ngspice deck that runs .noise once for each source impedance.

    body holds the includes and the circuit, with its input on rfin and a 50 ohm load on rfout
    up to the deck. Each source is a noiseless resistor in series with an ideal inductor, set
    at frequency, and each run appends frequency and inoise to record.
    """
    sources = np.asarray(sources, dtype=complex).ravel()
    if sources.size == 0:
        raise MeasurementError("no source impedance to simulate")
    if np.any(sources.real <= 0):
        raise MeasurementError("a source impedance has no positive resistance")
    lines = [title, body.rstrip(), "",
             "* SOURCE, noiseless so that NF is read against T0",
             "vsrc emf 0 dc 0 ac 1",
             f"rsrc emf src {sources[0].real:.9g} noisy=0",
             f"lsrc src rfin {sources[0].imag / (2 * math.pi * frequency):.9g}",
             "", ".control", "set appendwrite"]
    for source in sources:
        lines += [f"alter rsrc = {source.real:.9g}",
                  f"alter lsrc = {source.imag / (2 * math.pi * frequency):.9g}",
                  f"noise v(rfout) vsrc lin 1 {frequency:.9g} {frequency:.9g}",
                  f"wrdata {record} inoise_spectrum"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN AND READ
def run_ngspice(deck, folder, name, timeout=1200):
    """Write deck as folder/name, run it in batch mode there, and return the log."""
    folder = Path(folder)
    executable = shutil.which("ngspice")
    if executable is None:
        raise MeasurementError("ngspice is not on PATH")
    (folder / name).write_text(deck)
    try:
        done = subprocess.run([executable, "-b", name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exit code {done.returncode}: {log.strip()[-400:]}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if errors:
        raise MeasurementError(f"{name}: ngspice reported {errors[0].strip()}")
    return log


def read_points(path, count, frequency=CENTER_HZ):
    """inoise of each run in a record that source_pull_deck appended to, in run order."""
    path = Path(path)
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} is not numeric: {line.strip()[:60]!r}") from None
        if len(row) != 2:
            raise MeasurementError(f"{path}: line {number} has {len(row)} columns, expected frequency and inoise")
        rows.append(row)
    if len(rows) != count:
        raise MeasurementError(f"{path}: {len(rows)} lines against {count} runs")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a non-finite number")
    if not np.allclose(table[:, 0], frequency, rtol=1e-6, atol=0):
        raise MeasurementError(f"{path}: a run is not at {frequency:.9g} Hz")
    if np.any(table[:, 1] <= 0):
        raise MeasurementError(f"{path}: a noise density at or below zero")
    return table[:, 1]


def source_pull(title, body, sources, folder, name, frequency=CENTER_HZ):
    """Noise factor at each source impedance, simulated in folder."""
    sources = np.asarray(sources, dtype=complex).ravel()
    record = Path(name).stem + ".dat"
    (Path(folder) / record).unlink(missing_ok=True)
    run_ngspice(source_pull_deck(title, body, sources, record, frequency), folder, name)
    inoise = read_points(Path(folder) / record, sources.size, frequency)
    return noise_factor(inoise, sources.real)
