import json
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from .band import check_axis
from .constants import T0_K, Z0_OHM, ZERO_CELSIUS_K
from .errors import MeasurementError, read_text
from .touchstone import read_network
from .wrdata import read_wrdata

NOISE_COLUMNS = 5  # NFmin, Re and Im of SOpt, Rn, temperature, as benches/sparam.sp writes them
CELLS = ("lna_core", "lna_load", "lna_pd")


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
    """A copy of a 2-port Network that carries the noise parameters of table."""
    if network.nports != 2:
        raise MeasurementError(f"{source}: {network.nports} ports, noise parameters need a 2-port")
    if not np.allclose(network.z0, Z0_OHM):
        raise MeasurementError(f"{source}: reference is not {Z0_OHM:g} ohm")
    if len(network.f) != len(table.freq) or not np.allclose(network.f, table.freq, rtol=1e-9, atol=0):
        raise MeasurementError(f"{source}: S-parameter and noise-parameter frequencies differ")

    noisy = network.copy()
    noise_freq = skrf.Frequency.from_f(table.freq, unit="hz")
    noisy.set_noise_a(noise_freq, nfmin_db=table.nfmin_db, gamma_opt=table.gamma_opt, rn=table.rn)
    return noisy


def write_touchstone(network, path, comments=()):
    """Touchstone 1 file, S-parameters in magnitude and angle, then the noise-parameter block.

    scikit-rf 2.3 writes the noise block itself (frequency, NFmin in dB, magnitude and angle of
    Gamma_opt, Rn/50), so no text is added after it.
    """
    if not network.noisy:
        raise MeasurementError(f"{path}: network has no noise parameters to write")
    network = network.copy()
    network.frequency.unit = "ghz"
    network.noise_freq.unit = "ghz"
    network.comments = "\n".join(f" {line}" for line in comments)
    network.write_touchstone(str(path), form="ma", skrf_comment=True, format_spec_freq="{:.6f}",
                             format_spec_A="{:.8g}", format_spec_B="{:.6f}", format_spec_nf_freq="{:.6f}",
                             format_spec_nf_min="{:.6f}", format_spec_g_opt_mag="{:.8g}",
                             format_spec_g_opt_phase="{:.6f}", format_spec_rn="{:.8g}")


def read_touchstone(path):
    """A 2-port Touchstone file with its noise block, read by scikit-rf."""
    path = Path(path)
    read_text(path)
    network = read_network(path)
    if not network.noisy:
        raise MeasurementError(f"{path}: no noise-parameter block")
    return network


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


def cell_sources(folder):
    """Which cells a bench simulated from the extracted layout, read from cells.spice of its run folder."""
    path = Path(folder) / "cells.spice"
    text = read_text(path)
    sources = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\*\s+(\w+)(,\s*extracted\b.*)?", line.strip())
        if match and match[1] in CELLS:
            sources[match[1]] = "extracted layout" if match[2] else "schematic"
    missing = [cell for cell in CELLS if cell not in sources]
    if missing:
        raise MeasurementError(f"{path}: no netlist header for {', '.join(missing)}")
    return sources


def describe_sources(sources):
    """One sentence on where the cells came from, e.g. lna_core is the extracted layout."""
    extracted = [cell for cell in CELLS if sources[cell] == "extracted layout"]
    schematic = [cell for cell in CELLS if sources[cell] == "schematic"]
    parts = []
    if extracted:
        parts.append(f"{' and '.join(extracted)} {'is' if len(extracted) == 1 else 'are'} the extracted layout")
    if schematic:
        noun = "a schematic" if len(schematic) == 1 else "schematics"
        parts.append(f"{' and '.join(schematic)} {'is' if len(schematic) == 1 else 'are'} {noun}")
    return ", while ".join(parts)
