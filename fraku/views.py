import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .band import check_axis
from .constants import EDGE_TOLERANCE, T0_K, Z0_OHM, ZERO_CELSIUS_K
from .errors import MeasurementError, read_text
from .touchstone import read_network
from .wrdata import read_wrdata

NOISE_COLUMNS = 5  # NFmin, Re and Im of SOpt, Rn, temperature, as benches/sparam.sp writes them
CELLS = ("lna_core", "lna_load", "lna_pd", "lna_pad")

# Two benches print the same .sp solution of one netlist, so their S-parameters at a shared
# frequency agree to the printed digits. Interpolating between the 0.1 GHz steps of the wide
# sweep instead leaves errors near 5e-3, too loose to tell two circuits apart.
SAME_S = 1e-6


@dataclass
class NoiseTable:
    """Two-port noise parameters against frequency, referred to T0 as IEEE defines them."""

    freq: np.ndarray  # Hz
    nfmin_db: np.ndarray
    gamma_opt: np.ndarray  # 50 ohm reflection plane
    rn: np.ndarray  # ohm
    temperature_k: float  # of the simulation


def refer_to_t0(nfmin_db, rn, temperature_k):
    """NFmin (dB) and Rn (ohm) of ngspice's .sp, which divides by 4 k T of the circuit, moved to T0.

    Gopt and Gamma_opt do not change, because every noise density scales alike.
    """
    scale = temperature_k / T0_K
    fmin = 1.0 + (10.0 ** (np.asarray(nfmin_db) / 10.0) - 1.0) * scale
    return 10.0 * np.log10(fmin), np.asarray(rn) * scale


def read_noise_parameters(path):
    """NoiseTable from the wrdata file of the sparam bench (noise_parameters.dat)."""
    path = Path(path)
    freq, data = read_wrdata(path, NOISE_COLUMNS)
    check_axis(freq, str(path))
    if freq[0] <= 0:
        raise MeasurementError(f"{path}: frequency {freq[0]:g} Hz is not positive")

    nfmin_db, sopt_re, sopt_im, rn, temp_c = data.T
    if np.ptp(temp_c) > 0:
        raise MeasurementError(f"{path}: temperature column varies ({temp_c.min():g} to {temp_c.max():g} C)")
    temperature_k = float(temp_c[0]) + ZERO_CELSIUS_K
    if temperature_k <= 0:
        raise MeasurementError(f"{path}: temperature {temp_c[0]:g} C is below absolute zero")
    if np.any(nfmin_db < 0):
        raise MeasurementError(f"{path}: NFmin below 0 dB ({nfmin_db.min():.4g} dB)")
    if np.any(rn <= 0):
        raise MeasurementError(f"{path}: Rn at or below 0 ohm ({rn.min():.4g} ohm)")
    gamma_opt = sopt_re + 1j * sopt_im
    if np.any(np.abs(gamma_opt) >= 1):
        raise MeasurementError(f"{path}: abs(SOpt) reaches 1 ({np.abs(gamma_opt).max():.4g})")

    nfmin_db, rn = refer_to_t0(nfmin_db, rn, temperature_k)
    return NoiseTable(freq=freq, nfmin_db=nfmin_db, gamma_opt=gamma_opt, rn=rn, temperature_k=temperature_k)


# TOUCHSTONE WITH NOISE
def with_noise(network, table, source="network"):
    """A copy of a 2-port Network that carries the noise parameters of table.

    The noise frequencies may be fewer than the S-parameter frequencies, but must lie within them.
    """
    if network.nports != 2:
        raise MeasurementError(f"{source}: {network.nports} ports, noise parameters need a 2-port")
    if not np.allclose(network.z0, Z0_OHM):
        raise MeasurementError(f"{source}: reference is not {Z0_OHM:g} ohm")
    low, high = network.f[0] * (1 - EDGE_TOLERANCE), network.f[-1] * (1 + EDGE_TOLERANCE)
    if table.freq[0] < low or table.freq[-1] > high:
        raise MeasurementError(f"{source}: S-parameter and noise-parameter frequencies differ, the noise parameters "
                               f"span {span_text(table.freq)} and the S-parameters {span_text(network.f)}")

    noisy = network.copy()
    noise_freq = skrf.Frequency.from_f(table.freq, unit="hz")
    noisy.set_noise_a(noise_freq, nfmin_db=table.nfmin_db, gamma_opt=table.gamma_opt, rn=table.rn)
    return noisy


def write_touchstone(network, path, comments=(), noise=True):
    """Touchstone 1 file, S-parameters in magnitude and angle, then the noise-parameter block.

    scikit-rf 2.3 writes the noise block itself (frequency, NFmin in dB, magnitude and angle of
    Gamma_opt, Rn/50), so no text is added after it. With noise=False the file holds the
    S-parameters alone (the power-down view), and a network that carries noise is refused, so
    that neither kind is written as the other.
    """
    if network.noisy != noise:
        wanted = "noise parameters" if noise else "S-parameters alone"
        raise MeasurementError(f"{path}: network is not the {wanted} to write")
    network = network.copy()
    network.frequency.unit = "ghz"
    formats = dict(format_spec_freq="{:.6f}", format_spec_A="{:.8g}", format_spec_B="{:.6f}")
    if noise:
        network.noise_freq.unit = "ghz"
        formats.update(format_spec_nf_freq="{:.6f}", format_spec_nf_min="{:.6f}", format_spec_g_opt_mag="{:.8g}",
                       format_spec_g_opt_phase="{:.6f}", format_spec_rn="{:.8g}")
    network.comments = "\n".join(f" {line}" for line in comments)
    network.write_touchstone(str(path), form="ma", skrf_comment=True, **formats)


def read_touchstone(path):
    """A 2-port Touchstone file with its noise block, read by scikit-rf."""
    path = Path(path)
    read_text(path)
    network = read_network(path)
    if not network.noisy:
        raise MeasurementError(f"{path}: no noise-parameter block")
    return network


def noise_block(network):
    """The noise parameters of a noisy Network at its own noise frequencies, referred to T0.

    scikit-rf gives NFmin, Gamma_opt and Rn on the S-parameter frequencies and NaN outside
    the noise block, so the network is first taken to the noise frequencies.
    """
    at = network.interpolate(network.noise_freq)
    return NoiseTable(freq=at.f, nfmin_db=at.nfmin_db, gamma_opt=at.g_opt, rn=at.rn, temperature_k=T0_K)


def span_text(freq):
    return f"{freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz"


def check_agreement(wide, band, wide_source="wide sweep", band_source="band sweep"):
    """Shared frequencies of two S-parameter sweeps and their largest difference in S.

    The sweeps must share a frequency and agree there within SAME_S.
    """
    pairs = [(i, j) for j, f in enumerate(band.f)
             for i in np.flatnonzero(np.isclose(wide.f, f, rtol=EDGE_TOLERANCE, atol=0))]
    if not pairs:
        raise MeasurementError(f"{wide_source} and {band_source} share no frequency, so they cannot be "
                               f"shown to hold one circuit")
    worst, at = max((float(np.max(np.abs(wide.s[i] - band.s[j]))), wide.f[i]) for i, j in pairs)
    if worst > SAME_S:
        raise MeasurementError(f"{wide_source}: S differs from {band_source} by {worst:.3g} at {at / 1e9:g} GHz "
                               f"(at most {SAME_S:g}), so the two runs are not of one circuit")
    return len(pairs), worst


# RUN RECORD
def shown(path, root=None):
    """A path relative to root where it lies below it, else absolute."""
    path = Path(path).resolve()
    if root is not None and path.is_relative_to(Path(root).resolve()):
        return str(path.relative_to(Path(root).resolve()))
    return str(path)


def run_record(spec, root=None):
    """Lines naming a sign-off run: its folder, and the verdict and version of its report where one exists."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasurementError(f"{spec}: run folder not found")
    lines = [f"run folder {shown(spec, root)}"]
    report = spec.parent / "report.json"
    if report.is_file():
        try:
            content = json.loads(read_text(report))
            verdict, version = content["verdict"], content["version"]
            release = content.get("release") is True
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise MeasurementError(f"{report}: not a signoff report ({error})") from None
        kind = ", release run" if release else ""
        lines.append(f"report {shown(report, root)}: SIGNOFF {verdict}, signoff {version}{kind}")
    return lines


# RUN DECKS
@dataclass
class Deck:
    """The circuit and conditions of one run folder, read from its run.sp and cells.spice."""

    folder: Path
    conditions: str  # signoff's corner line, e.g. run at tt, 1.8 V, 27 C
    parameters: dict  # .param name and value text
    netlist: list  # lines outside .control, without comments and .param
    cells: list  # cells.spice below the line that names the bench

    @property
    def coil_q(self):
        path = self.folder / "run.sp"
        if "qcoil" not in self.parameters:
            raise MeasurementError(f"{path}: no .param qcoil line")
        text = self.parameters["qcoil"]
        try:
            return float(text.strip("{}'"))
        except ValueError:
            raise MeasurementError(f"{path}: qcoil = {text} is not a number") from None

    @property
    def coils(self):
        """Names of the coil instances, Lb for xlb."""
        names = []
        for line in self.netlist + self.cells:
            fields = line.split()
            models = [field for field in fields[1:] if "=" not in field]
            if fields and fields[0][0].lower() == "x" and models and models[-1].lower() == "coil":
                names.append(fields[0][1:].capitalize())
        return names


def read_deck(folder):
    folder = Path(folder)
    path = folder / "run.sp"
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("* run at "):
        raise MeasurementError(f"{path}: first line is not signoff's corner line")

    parameters, netlist, control = {}, [], False
    for number, line in enumerate(lines[1:], start=2):
        body = line.strip()
        word = body.split(maxsplit=1)[0].lower() if body else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control or not body or body.startswith("*") or word == ".end":
            continue
        elif word == ".param":
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", body[len(word):]):
                if parameters.setdefault(name.lower(), value) != value:
                    raise MeasurementError(f"{path}: line {number} sets {name} to {value}, an earlier line to "
                                           f"{parameters[name.lower()]}")
        else:
            netlist.append(body)
    if control:
        raise MeasurementError(f"{path}: .control without .endc")

    cells = read_text(folder / "cells.spice").splitlines()
    if cells and re.fullmatch(r"\*\s*The cells of bench \w+\s*", cells[0]):
        cells = cells[1:]
    return Deck(folder=folder, conditions=lines[0][2:].strip(), parameters=parameters, netlist=netlist, cells=cells)


def first_difference(first, second):
    for one, other in zip(first, second):
        if one != other:
            return f"{one!r} against {other!r}"
    return f"{len(first)} lines against {len(second)}"


def check_same_circuit(first, second):
    """Two run folders must be of one corner and one netlist, so that their results can share a view."""
    one, other = first.folder, second.folder
    if first.conditions != second.conditions:
        raise MeasurementError(f"{other} is {second.conditions!r}, {one} is {first.conditions!r}, "
                               f"so the two runs are of different corners")
    if first.parameters != second.parameters:
        names = sorted(name for name in first.parameters.keys() | second.parameters.keys()
                       if first.parameters.get(name) != second.parameters.get(name))
        details = ", ".join(f"{name} {first.parameters.get(name)} against {second.parameters.get(name)}"
                            for name in names)
        raise MeasurementError(f"{one} and {other} differ in .param ({details})")
    if first.cells != second.cells:
        raise MeasurementError(f"{one / 'cells.spice'} differs from {other / 'cells.spice'}, "
                               f"{first_difference(first.cells, second.cells)}")
    if first.netlist != second.netlist:
        raise MeasurementError(f"the netlists of {one / 'run.sp'} and {other / 'run.sp'} differ, "
                               f"{first_difference(first.netlist, second.netlist)} (outside .control)")


def cell_sources(folder):
    """Which cells a bench simulated from the extracted layout, read from cells.spice of its run folder."""
    path = Path(folder) / "cells.spice"
    text = read_text(path)
    sources = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\*\s+(\w+)(,\s*extracted\b.*)?", line.strip())
        # signoff heads a netlist the project extracted itself with a second, bare line of its own
        if match and match[1] in CELLS and match[1] not in sources:
            sources[match[1]] = "extracted layout" if match[2] else "schematic"
    missing = [cell for cell in CELLS if cell not in sources]
    if missing:
        raise MeasurementError(f"{path}: no netlist header for {', '.join(missing)}")
    return sources


def listed(names):
    """Names joined as in a sentence, e.g. Lb, Le and Lc."""
    names = list(names)
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 2 else names)


def describe_sources(sources):
    """One sentence on where the cells came from, e.g. lna_core is the extracted layout."""
    extracted = [cell for cell in CELLS if sources[cell] == "extracted layout"]
    schematic = [cell for cell in CELLS if sources[cell] == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} {'is the extracted layout' if len(extracted) == 1 else 'are extracted layouts'}")
    if schematic:
        noun = "a schematic" if len(schematic) == 1 else "schematics"
        parts.append(f"{listed(schematic)} {'is' if len(schematic) == 1 else 'are'} {noun}")
    return ", while ".join(parts)
