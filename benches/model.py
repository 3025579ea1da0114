#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from fraku.constants import CENTER_HZ, Z0_OHM, ZERO_CELSIUS_K  # noqa: E402
from fraku.errors import MeasurementError, read_text  # noqa: E402
from fraku.noise_model import NoiseParameters, fit, fit_sources, input_network  # noqa: E402
from fraku.post import main  # noqa: E402
from fraku.source_pull import run_ngspice, source_pull, without_base_coil, without_pad  # noqa: E402

QCOIL = 10.0  # the benches' coil Q
FIRST_GUESS_OHM = complex(50, 60)  # Zopt at the core's input, before the first pass
FAR_SOURCE_OHM = complex(Z0_OHM, 0)  # straight at the core's input, no base coil


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def body(header, netlist, top):
    return "\n".join([f".include {header}", f".include {netlist}", top.rstrip(),
                      f".include {ROOT / 'benches' / 'active.spice'}",
                      f".param qcoil={QCOIL:g}",
                      "rload rfout 0 50 noisy=0"])


def absolute_includes(text, folder):
    """Relative includes of a circuit file made absolute, because the decks written here live in the run folder."""
    def absolute(match):
        return f"{match[1]}{(folder / match[2]).resolve()}"
    return re.sub(r"^(\s*\.include\s+)(?![/$])(\S+)", absolute, text, flags=re.M | re.I)


def pad_admittance(header, netlist, instance, folder):
    """Admittance of the input pad alone at the band centre, rfin at 0 V and vcc at the corner's supply."""
    fields = instance.split()
    nodes = ["0" if node == "gnd" else node for node in fields[1:-1]]
    if nodes[0] != "rfin" or "vcc" not in nodes:
        raise MeasurementError(f"input pad {fields[0]} should have rfin first and vcc: {instance}")
    deck = "\n".join([
        "lna_pad admittance at 11.7 GHz",
        f".include {header}", f".include {netlist}",
        "vcc vcc 0 {vdd}",
        "vpad rfin 0 dc 0 ac 1",
        " ".join([fields[0], *nodes, fields[-1]]),
        ".control",
        f"ac lin 1 {CENTER_HZ:.9g} {CENTER_HZ:.9g}",
        "let y = -i(vpad)",
        "let pad_g = real(y)",
        "let pad_b = imag(y)",
        'echo "pad_g_s = $&pad_g"',
        'echo "pad_b_s = $&pad_b"',
        ".endc", ".end", ""])
    log = run_ngspice(deck, folder, "pad.sp")
    values = {}
    for name in ("pad_g_s", "pad_b_s"):
        found = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"pad.sp: expected one {name} line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"pad.sp: {name} = {found[0]!r} is not a number") from None
    admittance = complex(values["pad_g_s"], values["pad_b_s"])
    if not (np.isfinite(admittance) and admittance.real >= 0 and admittance.imag > 0):
        raise MeasurementError(f"pad.sp: {admittance:.4g} S is not a lossy capacitance")
    return admittance


def summary(parameters):
    zopt = parameters.zopt
    return {"rn_ohm": parameters.rn, "gu_s": parameters.gu, "gc_s": parameters.gc, "bc_s": parameters.bc,
            "fmin_db": parameters.fmin_db, "zopt_ohm": [zopt.real, zopt.imag]}


def measure(folder):
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    corner = environment("SIGNOFF_CORNER")
    try:
        temperature_c = float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP {os.environ['SIGNOFF_TEMP']!r} is not a number") from None
    temperature_k = temperature_c + ZERO_CELSIUS_K

    # THE TWO CIRCUITS
    product = absolute_includes(read_text(ROOT / "circuits" / "fraku.spice"), ROOT / "circuits")
    padless, pad_instance = without_pad(product)
    stripped, base_inductance = without_base_coil(padless)
    at_core = body(header, netlist, stripped)
    pad = pad_admittance(header, netlist, pad_instance, folder)
    whole = body(header, netlist, product)

    # TRANSISTORS AT THE BENCH'S FEED, 50 OHM THROUGH THE Q-10 BASE COIL
    title = "fraku noise at 11.7 GHz, 50 ohm feed"
    feed = source_pull(title, whole, [FAR_SOURCE_OHM], folder, "feed.sp")[0]

    # FIRST PASS AROUND A GUESS, PLUS THE FAR POINT
    title = "fraku noise at 11.7 GHz, sources at the core input"
    sources = np.append(fit_sources(FIRST_GUESS_OHM), FAR_SOURCE_OHM)
    factors = source_pull(title, at_core, sources, folder, "first.sp")
    guess, _ = fit(sources[:-1], factors[:-1])
    far = factors[-1]

    # SECOND PASS AROUND ZOPT
    sources = fit_sources(guess.zopt)
    factors = source_pull(title, at_core, sources, folder, "fit.sp")
    parameters, ratio = fit(sources, factors)
    residual = np.max(np.abs(parameters.figure_db(sources) - 10 * np.log10(factors)))

    # MODEL AGAINST TRANSISTORS
    at_rfin = input_network(parameters, base_inductance, QCOIL, temperature_k, pad, CENTER_HZ)
    nf_model = float(at_rfin.figure_db(Z0_OHM))
    nf_transistor = 10 * np.log10(feed)
    far_model = float(parameters.figure_db(FAR_SOURCE_OHM))
    far_transistor = 10 * np.log10(far)

    record = {
        "corner": corner, "temperature_c": temperature_c, "frequency_hz": CENTER_HZ,
        "core_input": summary(parameters), "rfin": summary(at_rfin),
        "base_coil": {"inductance_h": base_inductance, "q": QCOIL},
        "pad": {"instance": pad_instance, "admittance_s": [pad.real, pad.imag]},
        "fit_points": [{"z_ohm": [z.real, z.imag], "nf_db": 10 * np.log10(f)} for z, f in zip(sources, factors)],
        "checks": {"nf_transistor_db": nf_transistor, "nf_model_db": nf_model,
                   "far_transistor_db": far_transistor, "far_model_db": far_model},
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    zopt, zopt_rfin = parameters.zopt, at_rfin.zopt
    return {
        "nf_error_db": abs(nf_model - nf_transistor),
        "nf_model_db": nf_model,
        "nf_transistor_db": nf_transistor,
        "far_error_db": abs(far_model - far_transistor),
        "far_model_db": far_model,
        "far_transistor_db": far_transistor,
        "rn_ohm": parameters.rn,
        "gu_ms": parameters.gu * 1e3,
        "gc_ms": parameters.gc * 1e3,
        "bc_ms": parameters.bc * 1e3,
        "fmin_db": parameters.fmin_db,
        "zopt_re_ohm": zopt.real,
        "zopt_im_ohm": zopt.imag,
        "rfin_fmin_db": at_rfin.fmin_db,
        "rfin_zopt_re_ohm": zopt_rfin.real,
        "rfin_zopt_im_ohm": zopt_rfin.imag,
        "rfin_rn_ohm": at_rfin.rn,
        "pad_c_ff": pad.imag / (2 * np.pi * CENTER_HZ) * 1e15,
        "pad_g_ms": pad.real * 1e3,
        "fit_residual_db": float(residual),
        "singular_ratio": ratio,
    }


if __name__ == "__main__":
    sys.exit(main("model", measure))
