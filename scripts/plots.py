#!/usr/bin/env python3
import argparse
import io
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
import skrf  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fraku.constants import (BAND_HIGH_HZ, BAND_LOW_HZ, CENTER_HZ, STABILITY_HIGH_HZ, STABILITY_LOW_HZ,  # noqa: E402
                             Z0_OHM, ZERO_CELSIUS_K)
from fraku.errors import MeasurementError, read_text  # noqa: E402
from fraku.noise import noise_figure_db, read_noise  # noqa: E402
from fraku.noise_model import NoiseParameters, figure_through_coil, recorded_pad  # noqa: E402
from fraku.sparam import s_db  # noqa: E402
from fraku.touchstone import read_s2p  # noqa: E402
from fraku.views import (cell_sources, check_agreement, describe_sources, read_noise_parameters,  # noqa: E402
                         run_record, shown)

SPEC = ROOT / "build/signoff/fraku/spec"
LIMITS = ROOT / "signoff/fraku.limits.toml"
OUTPUT = ROOT / "doc/plots"

SIZE_IN = (8.0, 5.0)
DPI = 100  # 800 x 500 pixels
FOOTER_CHARACTERS = 150
COIL_Q = np.linspace(5.0, 50.0, 91)
CIRCLE_STEPS_DB = (0.1, 0.25, 0.5, 1.0, 2.0)  # above NFmin
AGREEMENT_DB = 0.02  # NF of the noise bench against the sparam bench's noise parameters
WIDE_COIL_Q = 10  # the stability run that the views hold


def corners():
    with LIMITS.open("rb") as file:
        return [corner["name"] for corner in tomllib.load(file)["corner"]]


# RUN DATA
def sources(folders):
    """One description of the cells behind every folder, which must all agree."""
    found = {describe_sources(cell_sources(folder)) for folder in folders}
    if len(found) != 1:
        raise MeasurementError(f"the run folders mix netlists: {' / '.join(sorted(found))}")
    return found.pop()


def parameters(record, key, path):
    try:
        block = record[key]
        return NoiseParameters(rn=float(block["rn_ohm"]), gu=float(block["gu_s"]),
                               gc=float(block["gc_s"]), bc=float(block["bc_s"]))
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: {key} lacks a noise parameter ({error})") from None


def read_model(path, corner):
    try:
        record = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a model record")
    if record.get("corner") != corner:
        raise MeasurementError(f"{path}: holds corner {record.get('corner')!r}, expected {corner!r}")
    try:
        frequency = float(record["frequency_hz"])
        temperature_k = float(record["temperature_c"]) + ZERO_CELSIUS_K
        inductance = float(record["base_coil"]["inductance_h"])
        q = float(record["base_coil"]["q"])
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"{path}: missing or bad entry ({error})") from None
    if not math.isclose(frequency, CENTER_HZ, rel_tol=1e-9):
        raise MeasurementError(f"{path}: model is at {frequency:.6g} Hz, not {CENTER_HZ:.6g} Hz")
    try:
        pad = recorded_pad(record)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    model = {"temperature_k": temperature_k, "inductance": inductance, "q": q, "pad": pad,
             "core": parameters(record, "core_input", path), "rfin": parameters(record, "rfin", path)}
    numbers = [temperature_k, inductance, q, *vars(model["core"]).values(), *vars(model["rfin"]).values()]
    if not all(math.isfinite(value) for value in numbers):
        raise MeasurementError(f"{path}: holds a non-finite number")
    if model["core"].rn <= 0 or model["rfin"].rn <= 0 or inductance <= 0 or q <= 0:
        raise MeasurementError(f"{path}: Rn, coil inductance and Q must be positive")
    return model


def check_noise_agreement(corner, noise, table):
    """NF at 50 ohm from the sparam bench's noise parameters against the noise bench."""
    freq, nf = noise
    fmin = 10.0 ** (table.nfmin_db / 10.0)
    gamma = table.gamma_opt
    factor = fmin + 4.0 * table.rn / Z0_OHM * np.abs(gamma) ** 2 / np.abs(1.0 + gamma) ** 2
    difference = np.abs(10.0 * np.log10(factor) - np.interp(table.freq, freq, nf))
    if difference.max() > AGREEMENT_DB:
        raise MeasurementError(f"{corner}: NF at 50 ohm from the sparam bench's noise parameters differs from "
                               f"the noise bench by {difference.max():.3f} dB (at most {AGREEMENT_DB:g} dB)")


def load(spec):
    data = {}
    for corner in corners():
        sparam = spec / "sparam" / corner
        stability = spec / "stability" / f"{corner}_qcoil_{WIDE_COIL_Q}"
        noise = spec / "noise" / corner
        model = spec / "model" / corner
        freq, inoise = read_noise(noise / "noise.dat")
        data[corner] = {
            "noise": (freq, noise_figure_db(inoise)),
            "network": read_s2p(sparam / "sparam.s2p"),
            "wide": read_s2p(stability / "stability.s2p"),
            "table": read_noise_parameters(sparam / "noise_parameters.dat"),
            "model": read_model(model / "model.json", corner),
            "folders": {"noise": noise, "sparam": sparam, "stability": stability, "model": model},
        }
        check_noise_agreement(corner, data[corner]["noise"], data[corner]["table"])
        check_agreement(data[corner]["wide"], data[corner]["network"], str(stability / "stability.s2p"),
                        str(sparam / "sparam.s2p"))
    return data


# FIGURES
def figure(title):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.set_title(title, fontsize=11)
    return fig, ax


def save(fig, name, footer, left=0.09, right=0.97, folder=None):
    lines = [wrapped for line in footer for wrapped in textwrap.wrap(line, FOOTER_CHARACTERS)]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom")
    fig.subplots_adjust(left=left, right=right, top=0.92, bottom=0.09 + 0.026 * len(lines))

    # 256 colours keep a line plot well under 100 kB
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    info = PngImagePlugin.PngInfo()
    info.add_text("Description", " ".join(footer))
    info.add_text("Software", "scripts/plots.py, matplotlib " + matplotlib.__version__)
    path = (folder or OUTPUT) / name
    image.save(path, optimize=True, pnginfo=info)
    return path


def colors(names):
    cycle = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    return {name: cycle[index % len(cycle)] for index, name in enumerate(names)}


def plot_nf(data, record):
    fig, ax = figure("NF from the 50 ohm feed and NFmin, every corner")
    palette = colors(data)
    for corner, entry in data.items():
        freq, nf = entry["noise"]
        table = entry["table"]
        ax.plot(freq / 1e9, nf, color=palette[corner], label=corner)
        ax.plot(table.freq / 1e9, table.nfmin_db, color=palette[corner], linestyle="--")
    ax.plot([], [], color="k", label="NF, noise bench")
    ax.plot([], [], color="k", linestyle="--", label="NFmin, sparam bench")
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("NF (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8, ncol=2)
    folders = [entry["folders"][bench] for entry in data.values() for bench in ("noise", "sparam")]
    footer = record + [f"Noise and sparam benches, where {sources(folders)}. NFmin is referred to T0 = 290 K."]
    return save(fig, "nf.png", footer)


def s_curves(ax, data, key):
    """S11, S21 and S22 of every corner's network under key, a colour a corner and a style a parameter."""
    palette = colors(data)
    styles = {"s21": "-", "s11": "--", "s22": ":"}
    for corner, entry in data.items():
        network = entry[key]
        for name, style in styles.items():
            ax.plot(network.f / 1e9, s_db(network, name), color=palette[corner], linestyle=style,
                    label=corner if name == "s21" else None)
    for name, style in styles.items():
        ax.plot([], [], color="k", linestyle=style, label=name.upper())


def plot_sparam(data, record):
    fig, ax = figure(f"S11, S21 and S22 into 50 ohm, {BAND_LOW_HZ / 1e9:g} to {BAND_HIGH_HZ / 1e9:g} GHz, "
                     f"every corner")
    s_curves(ax, data, "network")
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Magnitude (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8, ncol=2)
    footer = record + [f"Sparam bench, where {sources(entry['folders']['sparam'] for entry in data.values())}."]
    return save(fig, "sparam.png", footer)


def plot_wide(data, record):
    fig, ax = figure(f"S11, S21 and S22 into 50 ohm, {STABILITY_LOW_HZ / 1e9:g} to {STABILITY_HIGH_HZ / 1e9:g} GHz, "
                     f"coil Q {WIDE_COIL_Q}, every corner")
    ax.axvspan(BAND_LOW_HZ / 1e9, BAND_HIGH_HZ / 1e9, color="0.88", linewidth=0,
               label=f"{BAND_LOW_HZ / 1e9:g} to {BAND_HIGH_HZ / 1e9:g} GHz")
    s_curves(ax, data, "wide")
    ax.set_xlim(0.0, STABILITY_HIGH_HZ / 1e9)
    ax.set_xlabel("Frequency (GHz)")
    ax.set_ylabel("Magnitude (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8, ncol=3)
    folders = [entry["folders"]["stability"] for entry in data.values()]
    footer = record + [f"Stability bench at coil Q {WIDE_COIL_Q}, the S-parameters of the views, where "
                       f"{sources(folders)}. The band is shaded."]
    return save(fig, "sparam_wide.png", footer)


def circle_points(centre, radius, count=361):
    angle = np.linspace(0.0, 2.0 * math.pi, count)
    return centre + radius * np.exp(1j * angle)


def plot_circles(data, record):
    feed = {corner: entry["model"]["rfin"].figure_db(Z0_OHM) for corner, entry in data.items()}
    worst = max(feed, key=feed.get)
    shown = ["tt"] if worst == "tt" else ["tt", worst]

    fig, ax = figure(f"NF circles at {CENTER_HZ / 1e9:g} GHz, the LNA seen from rfin")
    skrf.plotting.smith(ax=ax, draw_labels=True, chart_type="z")
    palette = colors(data)
    boundary = plt.Circle((0, 0), 1.0, transform=ax.transData)
    for index, corner in enumerate(shown):
        model = data[corner]["model"]["rfin"]
        color = palette[corner]
        gamma = model.gamma_opt()
        ax.plot(gamma.real, gamma.imag, "x", color=color, markersize=7,
                label=f"{corner}: NFmin {model.fmin_db:.2f} dB,\n50 ohm feed {feed[corner]:.2f} dB")

        # labels above the circles for tt and below them for the other corner
        side = 1j if index == 0 else -1j
        for step in CIRCLE_STEPS_DB:
            level = model.fmin_db + step
            centre, radius = model.circle(level)
            points = circle_points(centre, radius)
            line, = ax.plot(points.real, points.imag, color=color, linewidth=1.0)
            line.set_clip_path(boundary)
            spot = centre + radius * side
            if abs(spot) < 0.95:
                ax.annotate(f"{level:.2f}", (spot.real, spot.imag), fontsize=6.5, color=color,
                            ha="center", va="center", backgroundcolor="white")
    ax.plot(0, 0, "o", color="k", markersize=3, label="50 ohm feed")
    ax.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False)
    ax.set_aspect("equal")
    note = (f"Noise-parameter model (model bench), where {sources(data[c]['folders']['model'] for c in shown)}. "
            f"Circles at NFmin + {', '.join(f'{step:g}' for step in CIRCLE_STEPS_DB)} dB, labelled in dB. "
            f"{worst} has the highest NF from the 50 ohm feed of the {len(data)} corners.")
    return save(fig, "nf_circles.png", record + [note], left=0.02, right=0.6)


def plot_coil_q(data, record):
    fig, ax = figure(f"NF at {CENTER_HZ / 1e9:g} GHz from the 50 ohm feed against base-coil Q")
    palette = colors(data)
    for corner, entry in data.items():
        model = entry["model"]
        nf = [figure_through_coil(model["core"], model["inductance"], q, model["temperature_k"], pad=model["pad"])
              for q in COIL_Q]
        ax.plot(COIL_Q, nf, color=palette[corner], label=corner)
        ax.plot(model["q"], model["rfin"].figure_db(Z0_OHM), "o", color=palette[corner], markersize=4)
    designs = {entry["model"]["q"] for entry in data.values()}
    for q in designs:
        ax.axvline(q, color="0.5", linewidth=0.8, linestyle="--")
    ax.plot([], [], "o", color="k", markersize=4, label="rfin parameters of the model")
    inductances = sorted({f"{entry['model']['inductance'] * 1e9:.3g} nH" for entry in data.values()})
    ax.set_xlabel(f"Base-coil Q at {CENTER_HZ / 1e9:g} GHz")
    ax.set_ylabel("NF (dB)")
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=8)
    coil = ", ".join(inductances)
    note = (f"Noise-parameter model (model bench), where "
            f"{sources(entry['folders']['model'] for entry in data.values())}. "
            f"Base coil {coil}, its series resistance at the corner temperature.")
    return save(fig, "nf_coil_q.png", record + [note])


def main():
    global OUTPUT
    parser = argparse.ArgumentParser(description="NF and S-parameter plots of fraku from a sign-off run")
    parser.add_argument("spec", nargs="?", type=Path, default=SPEC,
                        help="run folders <spec>/<bench>/<corner> (default build/signoff/fraku/spec)")
    parser.add_argument("--output", type=Path, default=OUTPUT, help="folder for the plots (default doc/plots)")
    arguments = parser.parse_args()
    spec = arguments.spec
    OUTPUT = arguments.output.resolve()

    try:
        record = [f"scripts/plots.py (make plots), {line}" if index == 0 else line
                  for index, line in enumerate(run_record(spec, ROOT))]
        data = load(spec)
        OUTPUT.mkdir(parents=True, exist_ok=True)
        for plot in (plot_nf, plot_sparam, plot_wide, plot_circles, plot_coil_q):
            print(shown(plot(data, record), ROOT))
    except MeasurementError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
